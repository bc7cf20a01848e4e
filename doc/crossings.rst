.. Written by lahar/crossings.py (make crossings). Do not edit by hand.

Crossings
=========

The five sign-off corners move process, passives, supply, bias rail and temperature together.
This campaign runs the quiescent, compression, sparam, sleep and powerdown benches at every other crossing
that the specification's ranges allow, on the schematics of the five blocks of
``signoff/lahar_drive.toml``. The transistor process runs with its own passives and
against the other extreme of res, cap and hbt. Each crossing trims first, as every
bench does. The campaign is not part of CI.

The figures below come from its run on commit 58ad337, and those of tt_typ_vcc1v9_vbias2v7_70c, tt_typ_vcc2v1_vbias2v7_70c, ss_wcs_vcc1v9_vbias2v7_0c, ss_wcs_vcc1v9_vbias2v7_70c, ss_wcs_vcc2v1_vbias2v7_70c, ff_bcs_vcc2v1_vbias2v7_70c, ss_bcs_vcc1v9_vbias2v7_70c, ss_bcs_vcc2v1_vbias2v7_70c, ff_wcs_vcc1v9_vbias2v7_70c, ff_wcs_vcc2v1_vbias2v7_70c on commit 0d1757d.

You rerun it with ``make crossings``, which runs every crossing as
``signoff sim build/crossings/lahar_drive_crossings.toml quiescent compression sparam sleep powerdown --corner NAME --samples 0 -j 1 --schematic --out build/crossings/NAME``

A figure in bold missed a row of the configuration at that crossing. The last column
names every row missed there, and every row that got no figure because its bench failed.

========================== ====== ====== ===== ========= ============ =================== ========= ===================== ================ ================ ===== ====== ============ ========= ========== =============== ============ ================== =================== ===========================
Crossing                   s21_db s11_db k_min delta_max mu_min_30ghz mu_min_30ghz_return op1db_dbm compression.vce_max_v vce_steady_max_v vce_steady_min_v iq_ma pdc_mw driver_vce_v driver_ma current_ua sleep.vce_max_v wake_time_us wake_overshoot_pct powerdown.vce_max_v Rows missed or not measured
========================== ====== ====== ===== ========= ============ =================== ========= ===================== ================ ================ ===== ====== ============ ========= ========== =============== ============ ================== =================== ===========================
tt_typ_vcc1v9_vbias2v7_0c  19.41  -30    19.66 0.837     1.072        1.067               8.984     1.414                 1.305            0.1715           23.6  62.12  1.075        4.373     0.01779    1.437           0.2615       38.23              **1.852**           mode_change_vce            
tt_typ_vcc1v9_vbias2v7_70c 18.34  -29.43 21.75 0.8372    1.069        1.07                8.591     1.331                 1.267            0.1603           23.69 62.67  1.033        4.533     0.03358    1.593           0.3276       32.66              **1.846**           mode_change_vce            
tt_typ_vcc1v9_vbias3v3_0c  19.42  -30    19.65 0.837     1.072        1.069               9.005     1.416                 1.306            0.1713           23.7  63.55  1.075        4.374     0.01778    1.437           0.2292       48.43              **1.852**           mode_change_vce            
tt_typ_vcc1v9_vbias3v3_70c 18.35  -29.43 21.74 0.8372    1.07         1.071               8.613     1.333                 1.267            0.1603           23.78 64.08  1.033        4.535     0.03364    1.593           0.2831       41.7               **1.849**           mode_change_vce            
tt_typ_vcc2v1_vbias2v7_0c  19.64  -30.01 19.19 0.8369    1.071        1.067               9.328     1.428                 1.357            0.1623           24.04 70.8   1.125        5.187     0.01714    1.637           0.2797       38.1               **2.054**           mode_change_vce            
tt_typ_vcc2v1_vbias2v7_70c 18.6   -29.45 21.19 0.837     1.069        1.07                8.908     1.408                 1.403            0.152            24.15 71.4   1.086        5.326     0.03252    1.792           0.3498       32.3               **2.048**           mode_change_vce            
tt_typ_vcc2v1_vbias3v3_0c  19.65  -30.01 19.18 0.8369    1.071        1.068               9.355     1.43                  1.357            0.1624           24.14 72.25  1.125        5.187     0.01706    1.637           0.2402       48.31              **2.046**           mode_change_vce            
tt_typ_vcc2v1_vbias3v3_70c 18.61  -29.45 21.18 0.837     1.069        1.071               8.927     1.407                 1.403            0.1521           24.24 72.83  1.086        5.329     0.03259    1.792           0.2965       41.26              **2.08**            mode_change_vce            
ss_wcs_vcc1v9_vbias2v7_0c  18.99  -19.84 19.58 0.8375    1.068        1.072               8.545     1.394                 1.317            0.2084           24.27 62.84  1.092        3.907     0.018      1.427           0.2639       35.06              **1.834**           mode_change_vce            
ss_wcs_vcc1v9_vbias2v7_70c 17.9   -19.66 21.82 0.8376    1.067        1.073               7.985     1.314                 1.295            0.1915           24.19 63.01  1.059        4.009     0.02515    1.581           0.3316       30.12              **1.84**            mode_change_vce            
ss_wcs_vcc1v9_vbias3v3_0c  19     -19.84 19.56 0.8375    1.068        1.073               8.574     1.395                 1.317            0.2082           24.37 64.33  1.092        3.908     0.01799    1.427           0.23         45.13              **1.847**           mode_change_vce            
ss_wcs_vcc1v9_vbias3v3_70c 17.91  -19.66 21.8  0.8376    1.067        1.074               8.019     1.315                 1.295            0.1914           24.28 64.47  1.059        4.012     0.02512    1.581           0.2848       39.22              **1.843**           mode_change_vce            
ss_wcs_vcc2v1_vbias2v7_0c  19.1   -19.83 19.28 0.8373    1.067        1.072               8.611     1.406                 1.383            0.1937           23.65 68.84  1.146        4.639     0.01747    1.627           0.2824       34.01              **2.046**           mode_change_vce            
ss_wcs_vcc2v1_vbias2v7_70c 18.03  -19.66 21.46 0.8374    1.066        1.073               8.072     1.394                 1.393            0.1794           23.57 68.96  1.116        4.716     0.02512    1.781           0.3537       29.06              **2.049**           mode_change_vce            
ss_wcs_vcc2v1_vbias3v3_0c  19.11  -19.83 19.26 0.8373    1.067        1.073               8.64      1.407                 1.383            0.1936           23.75 70.3   1.146        4.639     0.01741    1.627           0.2411       43.53              **2.047**           mode_change_vce            
ss_wcs_vcc2v1_vbias3v3_70c 18.04  -19.66 21.45 0.8374    1.066        1.074               8.094     1.394                 1.392            0.1794           23.65 70.39  1.117        4.718     0.02516    1.781           0.2979       37.68              **2.067**           mode_change_vce            
ff_bcs_vcc1v9_vbias2v7_0c  19.9   -21.41 20.2  0.8366    1.078        1.056               9.666     1.513                 1.395            0.1398           23.79 63.5   1.062        4.899     0.01793    1.446           0.2594       43.39              **1.854**           mode_change_vce            
ff_bcs_vcc1v9_vbias2v7_70c 18.82  -21.67 22.22 0.8368    1.075        1.061               9.41      1.423                 1.3              0.1318           24.04 64.42  1.014        5.11      0.062      1.602           0.3242       36.66              **1.847**           mode_change_vce            
ff_bcs_vcc1v9_vbias3v3_0c  19.91  -21.41 20.19 0.8366    1.078        1.058               9.689     1.513                 1.395            0.1398           23.89 64.93  1.062        4.9       0.01792    1.446           0.2281       54.58              **1.856**           mode_change_vce            
ff_bcs_vcc1v9_vbias3v3_70c 18.83  -21.67 22.21 0.8368    1.075        1.063               9.428     1.424                 1.301            0.1319           24.13 65.83  1.015        5.112     0.06261    1.601           0.2814       46.47              **1.89**            mode_change_vce            
ff_bcs_vcc2v1_vbias2v7_0c  20.14  -21.42 19.73 0.8365    1.078        1.056               9.98      1.53                  1.407            0.1342           24.37 72.81  1.111        5.808     0.0172     1.645           0.2762       42.74              **2.054**           mode_change_vce            
ff_bcs_vcc2v1_vbias2v7_70c 18.96  -21.67 21.89 0.8367    1.074        1.063               9.527     1.442                 1.414            0.1256           23.72 71.57  1.065        6.002     0.05779    1.8             0.3433       34.8               **2.081**           mode_change_vce            
ff_bcs_vcc2v1_vbias3v3_0c  20.16  -21.42 19.72 0.8365    1.078        1.058               10        1.53                  1.407            0.1342           24.47 74.27  1.111        5.808     0.01725    1.645           0.2383       53.87              **2.059**           mode_change_vce            
ff_bcs_vcc2v1_vbias3v3_70c 18.98  -21.67 21.87 0.8367    1.074        1.065               9.543     1.442                 1.414            0.1256           23.8  72.95  1.065        6.005     0.05822    1.8             0.2927       43.92              **2.074**           mode_change_vce            
ss_bcs_vcc1v9_vbias2v7_0c  19.9   -21.41 20.2  0.8366    1.078        1.058               9.674     1.512                 1.395            0.1403           23.87 63.55  1.06         4.861     0.01748    1.446           0.261        37.45              **1.825**           mode_change_vce            
ss_bcs_vcc1v9_vbias2v7_70c 18.82  -21.67 22.23 0.8368    1.075        1.062               9.415     1.422                 1.301            0.1322           24.1  64.42  1.012        5.066     0.0239     1.605           0.3277       31.26              **1.861**           mode_change_vce            
ss_bcs_vcc1v9_vbias3v3_0c  19.91  -21.41 20.18 0.8366    1.078        1.06                9.701     1.512                 1.396            0.1402           23.97 64.98  1.06         4.862     0.01746    1.446           0.2277       48.08              **1.83**            mode_change_vce            
ss_bcs_vcc1v9_vbias3v3_70c 18.83  -21.67 22.21 0.8368    1.075        1.065               9.43      1.422                 1.302            0.1322           24.19 65.83  1.012        5.069     0.02396    1.605           0.282        40.78              **1.863**           mode_change_vce            
ss_bcs_vcc2v1_vbias2v7_0c  20.15  -21.42 19.73 0.8364    1.078        1.057               9.991     1.53                  1.407            0.1344           24.45 72.86  1.108        5.765     0.01691    1.646           0.2811       37.03              **2.036**           mode_change_vce            
ss_bcs_vcc2v1_vbias2v7_70c 18.96  -21.67 21.88 0.8366    1.074        1.064               9.532     1.441                 1.413            0.1259           23.78 71.57  1.062        5.955     0.02389    1.805           0.3507       29.79              **2.073**           mode_change_vce            
ss_bcs_vcc2v1_vbias3v3_0c  20.04  -21.42 19.9  0.8364    1.077        1.062               9.8       1.53                  1.402            0.1341           23.57 71.89  1.109        5.768     0.01689    1.646           0.2394       45.93              **2.038**           mode_change_vce            
ss_bcs_vcc2v1_vbias3v3_70c 18.97  -21.67 21.87 0.8366    1.074        1.067               9.546     1.441                 1.413            0.1259           23.86 72.94  1.062        5.958     0.02389    1.805           0.2957       38.7               **2.071**           mode_change_vce            
ff_wcs_vcc1v9_vbias2v7_0c  18.99  -19.84 19.58 0.8375    1.068        1.072               8.538     1.394                 1.32             0.2077           24.2  62.8   1.094        3.934     0.0184     1.427           0.2617       40.07              **1.865**           mode_change_vce            
ff_wcs_vcc1v9_vbias2v7_70c 17.91  -19.66 21.81 0.8376    1.067        1.073               7.998     1.315                 1.298            0.1908           24.15 63.02  1.062        4.04      0.06528    1.578           0.3269       35.1               **1.857**           mode_change_vce            
ff_wcs_vcc1v9_vbias3v3_0c  19     -19.84 19.56 0.8375    1.068        1.072               8.568     1.395                 1.32             0.2075           24.31 64.29  1.094        3.934     0.01851    1.427           0.2299       50.88              **1.861**           mode_change_vce            
ff_wcs_vcc1v9_vbias3v3_70c 17.92  -19.66 21.79 0.8376    1.067        1.073               8.021     1.315                 1.298            0.1907           24.24 64.48  1.062        4.041     0.06575    1.578           0.2834       44.44              **1.873**           mode_change_vce            
ff_wcs_vcc2v1_vbias2v7_0c  19.1   -19.83 19.28 0.8373    1.067        1.071               8.603     1.407                 1.386            0.1933           23.59 68.81  1.148        4.668     0.01767    1.627           0.2769       38.8               **2.067**           mode_change_vce            
ff_wcs_vcc2v1_vbias2v7_70c 18.03  -19.66 21.46 0.8374    1.066        1.073               8.068     1.394                 1.393            0.1791           23.53 68.97  1.119        4.748     0.06145    1.776           0.3453       33.8               **2.054**           mode_change_vce            
ff_wcs_vcc2v1_vbias3v3_0c  19.11  -19.83 19.27 0.8373    1.067        1.072               8.632     1.407                 1.386            0.1932           23.69 70.26  1.148        4.668     0.01781    1.627           0.2388       49.02              **2.06**            mode_change_vce            
ff_wcs_vcc2v1_vbias3v3_70c 18.04  -19.66 21.44 0.8374    1.066        1.073               8.09      1.394                 1.393            0.1791           23.61 70.4   1.119        4.75      0.06193    1.776           0.2942       42.61              **2.058**           mode_change_vce            
========================== ====== ====== ===== ========= ============ =================== ========= ===================== ================ ================ ===== ====== ============ ========= ========== =============== ============ ================== =================== ===========================
