.. Written by lahar/crossings.py (make crossings). Do not edit by hand.

Crossings
=========

The five sign-off corners move process, passives, supply, bias rail and temperature together.
This campaign runs the quiescent, compression and sparam benches at every other crossing
that the specification's ranges allow, on the schematics of the five blocks of
``signoff/lahar_drive.toml``. The transistor process runs with its own passives and
against the other extreme of res, cap and hbt. Each crossing trims first, as every
bench does. The campaign is not part of CI.

You rerun it with ``make crossings``, which runs every crossing as
``signoff sim build/crossings/lahar_drive_crossings.toml quiescent compression sparam --corner NAME --samples 0 -j 1 --schematic --out build/crossings/NAME``

A figure in bold missed a row of the configuration at that crossing. The last column
names every row missed there.

========================== ====== ====== ===== ========= ============ =================== ========= ========= ================ ================ ===== ====== ============ ========= ===========
Crossing                   s21_db s11_db k_min delta_max mu_min_30ghz mu_min_30ghz_return op1db_dbm vce_max_v vce_steady_max_v vce_steady_min_v iq_ma pdc_mw driver_vce_v driver_ma Rows missed
========================== ====== ====== ===== ========= ============ =================== ========= ========= ================ ================ ===== ====== ============ ========= ===========
tt_typ_vcc1v9_vbias2v7_0c  18.69  -29.59 28.77 0.8346    1.076        1.062               8.316     1.42      1.268            0.2302           23.7  60.39  1.063        3.354     none       
tt_typ_vcc1v9_vbias2v7_70c 17.57  -28.95 32.02 0.8349    1.073        1.063               7.885     1.336     1.214            0.2052           23.77 60.86  1.022        3.488     none       
tt_typ_vcc1v9_vbias3v3_0c  18.7   -29.59 28.74 0.8346    1.076        1.063               8.342     1.422     1.269            0.2298           23.8  61.82  1.063        3.354     none       
tt_typ_vcc1v9_vbias3v3_70c 17.58  -28.95 31.99 0.8349    1.073        1.065               7.905     1.338     1.214            0.205            23.86 62.26  1.022        3.488     none       
tt_typ_vcc2v1_vbias2v7_0c  18.96  -29.59 27.94 0.8344    1.075        1.062               8.885     1.434     1.322            0.1968           24.14 68.48  1.109        3.971     none       
tt_typ_vcc2v1_vbias2v7_70c 17.87  -28.95 31.02 0.8347    1.072        1.063               8.414     1.399     1.393            0.1809           24.24 69.01  1.07         4.091     none       
tt_typ_vcc2v1_vbias3v3_0c  18.97  -29.59 27.91 0.8344    1.075        1.063               8.91      1.437     1.322            0.1966           24.24 69.93  1.109        3.971     none       
tt_typ_vcc2v1_vbias3v3_70c 17.88  -28.95 30.99 0.8347    1.072        1.065               8.435     1.399     1.393            0.1808           24.32 70.43  1.07         4.091     none       
ss_wcs_vcc1v9_vbias2v7_0c  18.17  -19.34 28.29 0.835     1.072        1.068               7.835     1.393     1.266            0.2865           24.35 61.31  1.079        3.009     none       
ss_wcs_vcc1v9_vbias2v7_70c 17.04  -19.15 31.73 0.8353    1.07         1.069               7.246     1.31      1.236            0.2547           24.26 61.44  1.045        3.105     none       
ss_wcs_vcc1v9_vbias3v3_0c  18.18  -19.34 28.27 0.835     1.072        1.069               7.863     1.395     1.266            0.286            24.45 62.79  1.079        3.009     none       
ss_wcs_vcc1v9_vbias3v3_70c 17.05  -19.15 31.7  0.8353    1.07         1.069               7.268     1.312     1.236            0.2544           24.34 62.89  1.045        3.105     none       
ss_wcs_vcc2v1_vbias2v7_0c  18.32  -19.33 27.71 0.8348    1.071        1.068               8.122     1.387     1.332            0.2532           23.73 66.78  1.128        3.565     none       
ss_wcs_vcc2v1_vbias2v7_70c 17.21  -19.16 31.04 0.835     1.069        1.069               7.513     1.386     1.381            0.2256           23.63 66.87  1.097        3.644     none       
ss_wcs_vcc2v1_vbias3v3_0c  18.33  -19.33 27.68 0.8348    1.071        1.069               8.15      1.389     1.332            0.2528           23.83 68.23  1.128        3.565     none       
ss_wcs_vcc2v1_vbias3v3_70c 17.22  -19.16 31.01 0.835     1.069        1.069               7.537     1.385     1.38             0.2253           23.71 68.28  1.097        3.644     none       
ff_bcs_vcc1v9_vbias2v7_0c  19.34  -21.91 30.07 0.8344    1.083        1.049               9.119     1.468     1.358            0.1667           23.91 61.56  1.051        3.75      none       
ff_bcs_vcc1v9_vbias2v7_70c 18.2   -22.18 33.27 0.8347    1.078        1.052               8.827     1.385     1.264            0.1559           24.14 62.37  1.005        3.919     none       
ff_bcs_vcc1v9_vbias3v3_0c  19.35  -21.91 30.04 0.8344    1.083        1.05                9.142     1.471     1.359            0.1665           24.01 62.98  1.051        3.75      none       
ff_bcs_vcc1v9_vbias3v3_70c 18.21  -22.18 33.24 0.8347    1.078        1.053               8.845     1.387     1.265            0.1558           24.23 63.77  1.005        3.919     none       
ff_bcs_vcc2v1_vbias2v7_0c  19.5   -21.91 29.5  0.8341    1.082        1.051               9.414     1.462     1.368            0.1508           23.51 67.83  1.095        4.439     none       
ff_bcs_vcc2v1_vbias2v7_70c 18.38  -22.18 32.58 0.8344    1.077        1.054               9.125     1.414     1.405            0.1426           23.82 68.86  1.051        4.595     none       
ff_bcs_vcc2v1_vbias3v3_0c  19.51  -21.91 29.48 0.8341    1.082        1.053               9.443     1.464     1.368            0.1509           23.61 69.23  1.095        4.439     none       
ff_bcs_vcc2v1_vbias3v3_70c 18.4   -22.18 32.55 0.8344    1.077        1.056               9.14      1.413     1.405            0.1426           23.9  70.22  1.051        4.595     none       
ss_bcs_vcc1v9_vbias2v7_0c  19.35  -21.91 30.05 0.8344    1.083        1.048               9.137     1.47      1.358            0.1666           23.99 61.68  1.051        3.75      none       
ss_bcs_vcc1v9_vbias2v7_70c 18.2   -22.18 33.25 0.8347    1.078        1.051               8.84      1.386     1.265            0.1558           24.2  62.47  1.005        3.919     none       
ss_bcs_vcc1v9_vbias3v3_0c  19.36  -21.91 30.02 0.8344    1.083        1.05                9.16      1.473     1.359            0.1663           24.08 63.11  1.051        3.75      none       
ss_bcs_vcc1v9_vbias3v3_70c 18.22  -22.18 33.22 0.8347    1.078        1.053               8.86      1.388     1.266            0.1558           24.29 63.87  1.005        3.919     none       
ss_bcs_vcc2v1_vbias2v7_0c  19.51  -21.91 29.48 0.8341    1.082        1.05                9.438     1.464     1.368            0.1509           23.59 67.97  1.095        4.439     none       
ss_bcs_vcc2v1_vbias2v7_70c 18.39  -22.18 32.56 0.8344    1.077        1.053               9.136     1.413     1.405            0.1426           23.88 68.97  1.051        4.595     none       
ss_bcs_vcc2v1_vbias3v3_0c  19.52  -21.91 29.46 0.8341    1.082        1.052               9.457     1.466     1.369            0.1509           23.68 69.36  1.095        4.439     none       
ss_bcs_vcc2v1_vbias3v3_70c 18.4   -22.18 32.53 0.8344    1.077        1.055               9.151     1.413     1.405            0.1426           23.96 70.33  1.051        4.595     none       
ff_wcs_vcc1v9_vbias2v7_0c  18.16  -19.34 28.31 0.835     1.072        1.069               7.82      1.393     1.266            0.2867           24.29 61.22  1.079        3.009     none       
ff_wcs_vcc1v9_vbias2v7_70c 17.04  -19.15 31.74 0.8353    1.07         1.069               7.236     1.309     1.236            0.2549           24.22 61.38  1.045        3.105     none       
ff_wcs_vcc1v9_vbias3v3_0c  18.18  -19.34 28.28 0.835     1.072        1.069               7.848     1.394     1.266            0.2863           24.39 62.71  1.079        3.009     none       
ff_wcs_vcc1v9_vbias3v3_70c 17.05  -19.15 31.71 0.8353    1.07         1.07                7.258     1.311     1.236            0.2545           24.3  62.84  1.045        3.105     none       
ff_wcs_vcc2v1_vbias2v7_0c  18.32  -19.33 27.73 0.8348    1.071        1.069               8.105     1.386     1.332            0.2535           23.68 66.69  1.128        3.565     none       
ff_wcs_vcc2v1_vbias2v7_70c 17.2   -19.16 31.05 0.835     1.069        1.069               7.503     1.386     1.381            0.2257           23.59 66.8   1.097        3.644     none       
ff_wcs_vcc2v1_vbias3v3_0c  18.33  -19.33 27.7  0.8348    1.071        1.069               8.134     1.388     1.332            0.2531           23.77 68.13  1.128        3.565     none       
ff_wcs_vcc2v1_vbias3v3_70c 17.21  -19.16 31.02 0.835     1.069        1.07                7.526     1.385     1.38             0.2254           23.68 68.22  1.097        3.644     none       
========================== ====== ====== ===== ========= ============ =================== ========= ========= ================ ================ ===== ====== ============ ========= ===========
