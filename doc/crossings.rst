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
tt_typ_vcc1v9_vbias2v7_0c  19.43  -30    19.69 0.837     1.072        1.069               9.01      1.416     1.319            0.171            23.7  62.34  1.098        4.386     none       
tt_typ_vcc1v9_vbias2v7_70c 18.37  -29.43 21.78 0.8372    1.07         1.069               8.621     1.333     1.293            0.1599           23.77 62.89  1.058        4.564     none       
tt_typ_vcc1v9_vbias3v3_0c  19.44  -30    19.67 0.837     1.072        1.07                9.035     1.418     1.319            0.1709           23.8  63.76  1.098        4.386     none       
tt_typ_vcc1v9_vbias3v3_70c 18.38  -29.43 21.76 0.8372    1.07         1.07                8.639     1.335     1.293            0.1599           23.86 64.29  1.058        4.564     none       
tt_typ_vcc2v1_vbias2v7_0c  19.65  -30    19.23 0.8368    1.072        1.069               9.353     1.43      1.384            0.1623           24.14 71     1.153        5.183     none       
tt_typ_vcc2v1_vbias2v7_70c 18.62  -29.44 21.23 0.837     1.069        1.069               8.928     1.407     1.403            0.152            24.23 71.61  1.115        5.342     none       
tt_typ_vcc2v1_vbias3v3_0c  19.66  -30    19.21 0.8368    1.072        1.07                9.379     1.432     1.384            0.1622           24.24 72.45  1.153        5.183     none       
tt_typ_vcc2v1_vbias3v3_70c 18.63  -29.44 21.22 0.837     1.069        1.071               8.95      1.407     1.403            0.152            24.32 73.03  1.115        5.342     none       
ss_wcs_vcc1v9_vbias2v7_0c  19     -19.83 19.6  0.8374    1.068        1.072               8.577     1.396     1.342            0.2074           24.35 63.05  1.116        3.929     none       
ss_wcs_vcc1v9_vbias2v7_70c 17.93  -19.66 21.84 0.8375    1.067        1.072               8.028     1.322     1.322            0.1905           24.25 63.22  1.085        4.049     none       
ss_wcs_vcc1v9_vbias3v3_0c  19.02  -19.83 19.58 0.8374    1.068        1.073               8.606     1.397     1.342            0.2072           24.45 64.53  1.116        3.929     none       
ss_wcs_vcc1v9_vbias3v3_70c 17.94  -19.66 21.82 0.8375    1.067        1.073               8.051     1.322     1.322            0.1904           24.34 64.67  1.085        4.049     none       
ss_wcs_vcc2v1_vbias2v7_0c  19.11  -19.82 19.31 0.8372    1.068        1.072               8.64      1.411     1.411            0.1934           23.73 69.03  1.173        4.646     none       
ss_wcs_vcc2v1_vbias2v7_70c 18.04  -19.66 21.5  0.8373    1.066        1.073               8.09      1.397     1.397            0.1791           23.63 69.15  1.146        4.742     none       
ss_wcs_vcc2v1_vbias3v3_0c  19.12  -19.82 19.29 0.8372    1.068        1.073               8.667     1.411     1.411            0.1933           23.83 70.48  1.173        4.646     none       
ss_wcs_vcc2v1_vbias3v3_70c 18.05  -19.66 21.48 0.8373    1.066        1.073               8.112     1.397     1.397            0.1791           23.71 70.57  1.146        4.742     none       
ff_bcs_vcc1v9_vbias2v7_0c  19.92  -21.42 20.24 0.8366    1.078        1.06                9.693     1.515     1.396            0.1397           23.91 63.73  1.085        4.905     none       
ff_bcs_vcc1v9_vbias2v7_70c 18.84  -21.67 22.27 0.8368    1.075        1.062               9.435     1.426     1.303            0.1315           24.14 64.66  1.04         5.135     none       
ff_bcs_vcc1v9_vbias3v3_0c  19.93  -21.42 20.22 0.8366    1.079        1.061               9.717     1.515     1.397            0.1398           24    65.16  1.085        4.905     none       
ff_bcs_vcc1v9_vbias3v3_70c 18.86  -21.67 22.25 0.8368    1.075        1.063               9.452     1.426     1.303            0.1315           24.23 66.06  1.04         5.135     none       
ff_bcs_vcc2v1_vbias2v7_0c  20.04  -21.43 19.97 0.8364    1.077        1.062               9.792     1.533     1.403            0.1339           23.51 70.66  1.138        5.794     none       
ff_bcs_vcc2v1_vbias2v7_70c 18.98  -21.68 21.94 0.8366    1.074        1.064               9.543     1.444     1.414            0.1255           23.82 71.8   1.094        6.009     none       
ff_bcs_vcc2v1_vbias3v3_0c  20.05  -21.43 19.95 0.8364    1.078        1.063               9.813     1.532     1.403            0.1339           23.61 72.05  1.138        5.794     none       
ff_bcs_vcc2v1_vbias3v3_70c 19     -21.68 21.92 0.8366    1.074        1.065               9.558     1.444     1.413            0.1255           23.9  73.16  1.094        6.009     none       
ss_bcs_vcc1v9_vbias2v7_0c  19.93  -21.42 20.23 0.8366    1.079        1.059               9.713     1.515     1.396            0.1398           23.98 63.86  1.085        4.905     none       
ss_bcs_vcc1v9_vbias2v7_70c 18.85  -21.67 22.25 0.8368    1.075        1.061               9.448     1.426     1.302            0.1315           24.2  64.76  1.04         5.135     none       
ss_bcs_vcc1v9_vbias3v3_0c  19.94  -21.42 20.21 0.8366    1.079        1.06                9.735     1.515     1.397            0.1398           24.08 65.28  1.085        4.905     none       
ss_bcs_vcc1v9_vbias3v3_70c 18.87  -21.67 22.23 0.8368    1.075        1.063               9.46      1.426     1.304            0.1315           24.29 66.16  1.04         5.135     none       
ss_bcs_vcc2v1_vbias2v7_0c  20.05  -21.43 19.95 0.8364    1.078        1.061               9.807     1.532     1.403            0.1339           23.59 70.79  1.138        5.794     none       
ss_bcs_vcc2v1_vbias2v7_70c 18.99  -21.68 21.92 0.8366    1.074        1.063               9.554     1.444     1.413            0.1255           23.88 71.9   1.094        6.009     none       
ss_bcs_vcc2v1_vbias3v3_0c  20.06  -21.43 19.93 0.8364    1.078        1.062               9.829     1.532     1.403            0.1339           23.68 72.18  1.138        5.794     none       
ss_bcs_vcc2v1_vbias3v3_70c 19     -21.68 21.9  0.8366    1.074        1.065               9.569     1.444     1.413            0.1255           23.96 73.27  1.094        6.009     none       
ff_wcs_vcc1v9_vbias2v7_0c  19     -19.83 19.61 0.8374    1.068        1.073               8.561     1.396     1.342            0.2075           24.29 62.96  1.116        3.929     none       
ff_wcs_vcc1v9_vbias2v7_70c 17.92  -19.66 21.84 0.8375    1.067        1.073               8.018     1.323     1.322            0.1905           24.21 63.16  1.085        4.049     none       
ff_wcs_vcc1v9_vbias3v3_0c  19.01  -19.83 19.59 0.8374    1.068        1.073               8.59      1.396     1.342            0.2073           24.39 64.44  1.116        3.929     none       
ff_wcs_vcc1v9_vbias3v3_70c 17.93  -19.66 21.82 0.8375    1.067        1.073               8.041     1.322     1.322            0.1905           24.3  64.62  1.085        4.049     none       
ff_wcs_vcc2v1_vbias2v7_0c  19.11  -19.82 19.32 0.8372    1.067        1.073               8.623     1.411     1.411            0.1935           23.68 68.94  1.173        4.646     none       
ff_wcs_vcc2v1_vbias2v7_70c 18.04  -19.66 21.51 0.8373    1.066        1.073               8.08      1.397     1.397            0.1791           23.59 69.09  1.145        4.742     none       
ff_wcs_vcc2v1_vbias3v3_0c  19.12  -19.82 19.3  0.8372    1.068        1.073               8.667     1.411     1.411            0.1934           23.77 70.39  1.173        4.646     none       
ff_wcs_vcc2v1_vbias3v3_70c 18.05  -19.66 21.49 0.8373    1.066        1.073               8.102     1.397     1.397            0.1791           23.68 70.51  1.145        4.742     none       
========================== ====== ====== ===== ========= ============ =================== ========= ========= ================ ================ ===== ====== ============ ========= ===========
