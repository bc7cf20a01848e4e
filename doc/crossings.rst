.. Written by lahar/crossings.py (make crossings). Do not edit by hand.

Crossings
=========

The five sign-off corners move process, passives, supply, bias rail and temperature together.
This campaign runs the quiescent, compression, sparam, sleep, compression_5g4 and sparam_5g4 benches at every other crossing
that the specification's ranges allow, on the schematics of the five blocks of
``signoff/lahar_drive.toml``. The transistor process runs with its own passives and
against the other extreme of res, cap and hbt. Because the lumped inductors and the choke
sit off the core, the compression, sparam, compression_5g4 and sparam_5g4 benches also run with every
inductor at 0.9 and 1.1 times its value, against each process pair at VCC 1.9 V, VBIAS 2.7 V
and 70 C and at VCC 2.1 V, VBIAS 3.3 V and 0 C (the crossings whose names end in l0v9 and l1v1).
Each crossing trims first, as every bench does. The campaign is not part of CI.

The figures below come from its run on commit bc4c05b, and those of tt_typ_vcc1v9_vbias2v7_0c, tt_typ_vcc1v9_vbias2v7_70c, tt_typ_vcc1v9_vbias3v3_0c, tt_typ_vcc1v9_vbias3v3_70c, tt_typ_vcc2v1_vbias2v7_0c, tt_typ_vcc2v1_vbias2v7_70c, tt_typ_vcc2v1_vbias3v3_0c, tt_typ_vcc2v1_vbias3v3_70c, ss_wcs_vcc1v9_vbias2v7_0c, ss_wcs_vcc1v9_vbias2v7_70c, ss_wcs_vcc1v9_vbias3v3_70c on commit 42e74b3 with uncommitted changes.

You rerun it with ``make crossings``, which runs every crossing as
``signoff sim build/crossings/lahar_drive_crossings.toml quiescent compression sparam sleep compression_5g4 sparam_5g4 --corner NAME --samples 0 -j 1 --schematic --out build/crossings/NAME``,
with the inductor crossings running their own benches alone.

A figure in bold missed a row of the configuration at that crossing, and a bench that a
crossing does not run reads "not run". The last column names every row missed there, and
every row that got no figure because its bench failed.

=============================== ============= ============= ============ ================ =================== ========================== ===================== ===================== ================ ================ ========================= ================================= ================= ================= ================ ==================== ======================= ============================== ========================= ========================= ============================= ===================================== ========= ========= ============ ========= ========== =============== ======================================================================================================================================================================================================================================================================================================================================================================================================================================
Crossing                        sparam.s21_db sparam.s11_db sparam.k_min sparam.delta_max sparam.mu_min_30ghz sparam.mu_min_30ghz_return compression.op1db_dbm compression.vce_max_v vce_steady_max_v vce_steady_min_v compression.switch_vmax_v compression.switch_junction_min_v sparam_5g4.s21_db sparam_5g4.s11_db sparam_5g4.k_min sparam_5g4.delta_max sparam_5g4.mu_min_30ghz sparam_5g4.mu_min_30ghz_return compression_5g4.op1db_dbm compression_5g4.vce_max_v compression_5g4.switch_vmax_v compression_5g4.switch_junction_min_v iq_ma     pdc_mw    driver_vce_v driver_ma current_ua sleep.vce_max_v Rows missed or not measured                                                                                                                                                                                                                                                                                                                                                                                                           
=============================== ============= ============= ============ ================ =================== ========================== ===================== ===================== ================ ================ ========================= ================================= ================= ================= ================ ==================== ======================= ============================== ========================= ========================= ============================= ===================================== ========= ========= ============ ========= ========== =============== ======================================================================================================================================================================================================================================================================================================================================================================================================================================
tt_typ_vcc1v9_vbias2v7_0c       19.53         -26.52        32.12        0.8798           1.056               1.092                      9.082                 1.438                 1.3              0.1551           2.103                     0                                 17.69             -26.51            77.09            0.8872               1.078                   1.103                          7.081                     1.446                     2.654                         -0.0622                               23.66     62.26     1.064        4.394     0.005467   1.439           none                                                                                                                                                                                                                                                                                                                                                                                                                                  
tt_typ_vcc1v9_vbias2v7_70c      no figure     no figure     no figure    no figure        no figure           no figure                  no figure             no figure             no figure        no figure        no figure                 no figure                         16.53             -25.53            92.04            0.8872               1.093                   1.106                          6.722                     1.364                     2.637                         -0.07688                              no figure no figure no figure    no figure 0.00673    1.596           dc_power not measured, driver_current not measured, driver_idle_vce not measured, iq_trimmed not measured, iq_untrimmed not measured, mu_30ghz not measured, mu_30ghz_return not measured, op1db not measured, pae not measured, rollett_delta not measured, rollett_k not measured, s11 not measured, s21 not measured, sleep_isolation not measured, switch_junction not measured, switch_voltage not measured, vce_max not measured
tt_typ_vcc1v9_vbias3v3_0c       19.54         -26.51        32.16        0.8798           1.056               1.093                      9.107                 1.439                 1.3              0.1551           2.103                     0                                 17.71             -26.82            74.51            0.8873               1.071                   1.104                          7.098                     1.447                     3.244                         -0.05565                              23.75     63.69     1.065        4.397     0.005447   1.439           none                                                                                                                                                                                                                                                                                                                                                                                                                                  
tt_typ_vcc1v9_vbias3v3_70c      18.48         -26.21        35.76        0.88             1.054               1.095                      8.685                 1.356                 1.272            0.1462           2.085                     0                                 16.55             -25.94            88.74            0.8873               1.084                   1.107                          no figure                 no figure                 no figure                     no figure                             23.82     64.17     1.022        4.548     0.006765   1.596           op1db_5g4 not measured, pae_5g4 not measured, switch_junction_5g4 not measured, switch_voltage_5g4 not measured, vce_max_5g4 not measured                                                                                                                                                                                                                                                                                             
tt_typ_vcc2v1_vbias2v7_0c       19.76         -26.56        31.4         0.8796           1.056               1.092                      9.384                 1.458                 1.361            0.1489           2.289                     0                                 17.94             -26.6             75.9             0.8872               1.078                   1.103                          7.507                     1.474                     2.655                         -0.06415                              24.11     70.95     1.113        5.195     0.005464   1.639           none                                                                                                                                                                                                                                                                                                                                                                                                                                  
tt_typ_vcc2v1_vbias2v7_70c      18.72         -26.26        34.83        0.8798           1.054               1.094                      no figure             no figure             no figure        no figure        no figure                 no figure                         16.81             -25.63            90.51            0.8871               1.093                   1.106                          no figure                 no figure                 no figure                     no figure                             24.21     71.5      1.072        5.321     0.006795   1.797           op1db not measured, op1db_5g4 not measured, pae not measured, pae_5g4 not measured, switch_junction not measured, switch_junction_5g4 not measured, switch_voltage not measured, switch_voltage_5g4 not measured, vce_max not measured, vce_max_5g4 not measured                                                                                                                                                                      
tt_typ_vcc2v1_vbias3v3_0c       no figure     no figure     no figure    no figure        no figure           no figure                  9.412                 1.459                 1.361            0.1489           2.29                      0                                 17.95             -26.92            73.35            0.8872               1.071                   1.104                          7.529                     1.475                     3.245                         -0.05741                              24.2      72.41     1.114        5.198     0.005433   1.639           mu_30ghz not measured, mu_30ghz_return not measured, rollett_delta not measured, rollett_k not measured, s11 not measured, s21 not measured, sleep_isolation not measured                                                                                                                                                                                                                                                             
tt_typ_vcc2v1_vbias3v3_70c      18.73         -26.26        34.87        0.8798           1.054               1.095                      no figure             no figure             no figure        no figure        no figure                 no figure                         16.82             -26.05            87.23            0.8872               1.084                   1.107                          no figure                 no figure                 no figure                     no figure                             24.29     72.92     1.073        5.326     0.006818   1.797           op1db not measured, op1db_5g4 not measured, pae not measured, pae_5g4 not measured, switch_junction not measured, switch_junction_5g4 not measured, switch_voltage not measured, switch_voltage_5g4 not measured, vce_max not measured, vce_max_5g4 not measured                                                                                                                                                                      
ss_wcs_vcc1v9_vbias2v7_0c       19.14         -19.45        31.7         0.8803           1.053               1.095                      8.71                  1.443                 1.323            0.1843           2.089                     0                                 18                -19.61            79.94            0.8874               1.08                    1.108                          7.67                      1.46                      2.652                         -0.05576                              24.33     63.05     1.075        3.947     0.006001   1.429           none                                                                                                                                                                                                                                                                                                                                                                                                                                  
ss_wcs_vcc1v9_vbias2v7_70c      18.06         -19.29        35.47        0.8804           1.051               1.097                      8.147                 1.365                 1.301            0.1736           2.068                     0                                 16.81             -19.19            95.41            0.8873               1.096                   1.11                           7.096                     1.377                     2.636                         -0.0685                               24.24     63.16     1.041        4.041     0.006837   1.584           none                                                                                                                                                                                                                                                                                                                                                                                                                                  
ss_wcs_vcc1v9_vbias3v3_0c       19.15         -19.46        31.74        0.8803           1.053               1.096                      8.741                 1.443                 1.325            0.1843           2.089                     0                                 18.01             -19.71            77.55            0.8875               1.073                   1.109                          7.701                     1.46                      3.239                         -0.04983                              24.43     64.53     1.077        3.95      0.005964   1.429           none                                                                                                                                                                                                                                                                                                                                                                                                                                  
ss_wcs_vcc1v9_vbias3v3_70c      18.07         -19.29        35.52        0.8804           1.052               1.097                      8.17                  1.365                 1.301            0.1737           2.068                     0                                 16.83             -19.33            92.36            0.8874               1.086                   1.11                           7.109                     1.378                     3.22                          -0.06024                              24.33     64.63     1.042        4.045     0.006877   1.584           none                                                                                                                                                                                                                                                                                                                                                                                                                                  
ss_wcs_vcc2v1_vbias2v7_0c       19.25         -19.45        31.32        0.8801           1.052               1.095                      8.751                 1.459                 1.387            0.1745           2.27                      0                                 18.13             -19.68            79.83            0.8873               1.08                    1.108                          7.83                      1.482                     2.653                         -0.05646                              23.75     69.04     1.123        4.652     0.005975   1.629           none                                                                                                                                                                                                                                                                                                                                                                                                                                  
ss_wcs_vcc2v1_vbias2v7_70c      18.18         -19.29        35.02        0.8802           1.051               1.096                      8.203                 1.393                 1.392            0.1646           2.252                     0                                 16.96             -19.26            95.38            0.8872               1.096                   1.11                           7.261                     1.4                       2.637                         -0.06968                              23.64     69.07     1.092        4.718     0.006795   1.784           none                                                                                                                                                                                                                                                                                                                                                                                                                                  
ss_wcs_vcc2v1_vbias3v3_0c       19.26         -19.45        31.36        0.8801           1.052               1.096                      8.779                 1.459                 1.387            0.1745           2.27                      0                                 18.14             -19.78            77.42            0.8874               1.073                   1.108                          7.856                     1.483                     3.24                          -0.05045                              23.84     70.5      1.125        4.656     0.005946   1.629           none                                                                                                                                                                                                                                                                                                                                                                                                                                  
ss_wcs_vcc2v1_vbias3v3_70c      18.19         -19.29        35.06        0.8802           1.051               1.097                      8.225                 1.393                 1.392            0.1648           2.252                     0                                 16.97             -19.41            92.29            0.8873               1.086                   1.11                           7.279                     1.401                     3.22                          -0.06128                              23.73     70.5      1.093        4.722     0.006764   1.784           none                                                                                                                                                                                                                                                                                                                                                                                                                                  
ff_bcs_vcc1v9_vbias2v7_0c       19.99         -21.32        33.49        0.8792           1.061               1.083                      9.694                 1.469                 1.343            0.1311           2.115                     0                                 16.81             -23.2             73.81            0.887                1.076                   1.092                          6.245                     1.394                     2.647                         -0.0689                               23.82     63.59     1.058        4.918     0.004893   1.447           pae_5g4                                                                                                                                                                                                                                                                                                                                                                                                                               
ff_bcs_vcc1v9_vbias2v7_70c      18.91         -21.57        37.02        0.8795           1.058               1.087                      9.41                  1.387                 1.255            0.1227           2.095                     0                                 15.67             -23.92            88.51            0.8871               1.09                    1.096                          6.154                     1.313                     2.628                         -0.08675                              24.07     64.48     1.009        5.119     0.01428    1.607           pae_5g4                                                                                                                                                                                                                                                                                                                                                                                                                               
ff_bcs_vcc1v9_vbias3v3_0c       no figure     no figure     no figure    no figure        no figure           no figure                  9.715                 1.472                 1.344            0.1312           2.116                     0                                 16.82             -23               70.97            0.8871               1.07                    1.093                          6.251                     1.395                     3.237                         -0.06126                              23.91     65.03     1.058        4.921     0.00498    1.447           pae_5g4, mu_30ghz not measured, mu_30ghz_return not measured, rollett_delta not measured, rollett_k not measured, s11 not measured, s21 not measured, sleep_isolation not measured                                                                                                                                                                                                                                                    
ff_bcs_vcc1v9_vbias3v3_70c      18.93         -21.56        37.06        0.8795           1.059               1.089                      9.425                 1.389                 1.256            0.1227           2.096                     0                                 15.68             -23.65            84.83            0.8871               1.082                   1.098                          6.155                     1.315                     3.215                         -0.07588                              24.15     65.9      1.01         5.123     0.01484    1.607           pae_5g4                                                                                                                                                                                                                                                                                                                                                                                                                               
ff_bcs_vcc2v1_vbias2v7_0c       20.23         -21.35        32.77        0.879            1.061               1.083                      9.971                 1.488                 1.355            0.1263           2.302                     0                                 17.07             -23.17            72.55            0.8869               1.077                   1.091                          6.693                     1.423                     2.648                         -0.07169                              24.41     72.92     1.105        5.815     0.004799   1.647           pae_5g4                                                                                                                                                                                                                                                                                                                                                                                                                               
ff_bcs_vcc2v1_vbias2v7_70c      19.05         -21.6         36.63        0.8793           1.058               1.088                      9.501                 1.423                 1.414            0.1175           2.279                     0                                 15.82             -23.88            88.27            0.887                1.09                    1.098                          6.389                     1.418                     2.63                          -0.08953                              23.76     71.6      1.056        5.979     0.01483    1.808           pae_5g4                                                                                                                                                                                                                                                                                                                                                                                                                               
ff_bcs_vcc2v1_vbias3v3_0c       20.24         -21.34        32.8         0.879            1.061               1.085                      9.991                 1.49                  1.355            0.1263           2.303                     0                                 17.08             -22.97            69.76            0.887                1.07                    1.093                          6.696                     1.424                     3.238                         -0.06377                              24.5      74.38     1.106        5.819     0.004888   1.647           pae_5g4                                                                                                                                                                                                                                                                                                                                                                                                                               
ff_bcs_vcc2v1_vbias3v3_70c      19.07         -21.59        36.66        0.8793           1.058               1.09                       9.514                 1.423                 1.414            0.1175           2.279                     0                                 15.83             -23.61            84.58            0.887                1.082                   1.1                            6.402                     1.418                     3.217                         -0.07835                              23.84     72.98     1.057        5.984     0.01541    1.808           pae_5g4                                                                                                                                                                                                                                                                                                                                                                                                                               
ss_bcs_vcc1v9_vbias2v7_0c       20            -21.28        33.6         0.8792           1.061               1.084                      9.702                 1.471                 1.343            0.1312           2.078                     0                                 16.82             -23.45            76.66            0.887                1.084                   1.093                          6.271                     1.393                     2.618                         -0.07889                              23.93     63.67     1.05         4.881     0.004978   1.447           pae_5g4                                                                                                                                                                                                                                                                                                                                                                                                                               
ss_bcs_vcc1v9_vbias2v7_70c      18.91         -21.52        37.21        0.8795           1.059               1.088                      9.41                  1.389                 1.256            0.1229           2.056                     0                                 15.68             -24.22            92.02            0.887                1.101                   1.098                          6.183                     1.311                     2.592                         **-0.1004**                           24.17     64.49     **0.9995**   5.069     0.005583   1.607           driver_idle_vce, pae_5g4, switch_junction_5g4                                                                                                                                                                                                                                                                                                                                                                                         
ss_bcs_vcc1v9_vbias3v3_0c       no figure     no figure     no figure    no figure        no figure           no figure                  9.72                  1.473                 1.343            0.1313           2.079                     0                                 16.83             -23.22            73.72            0.887                1.077                   1.095                          6.277                     1.394                     3.198                         -0.0698                               24.02     65.1      1.051        4.887     0.004943   1.447           pae_5g4, mu_30ghz not measured, mu_30ghz_return not measured, rollett_delta not measured, rollett_k not measured, s11 not measured, s21 not measured, sleep_isolation not measured                                                                                                                                                                                                                                                    
ss_bcs_vcc1v9_vbias3v3_70c      18.93         -21.52        37.25        0.8795           1.059               1.09                       9.425                 1.391                 1.257            0.1228           2.056                     0                                 15.68             -23.93            88.23            0.887                1.091                   1.1                            6.169                     1.312                     3.167                         -0.08699                              24.25     65.91     1.001        5.077     0.005578   1.607           pae_5g4                                                                                                                                                                                                                                                                                                                                                                                                                               
ss_bcs_vcc2v1_vbias2v7_0c       20.24         -21.31        32.86        0.879            1.061               1.083                      9.981                 1.489                 1.355            0.1263           2.264                     0                                 17.07             -23.42            75.37            0.8869               1.085                   1.092                          6.728                     1.42                      2.62                          -0.08218                              24.54     72.97     1.095        5.761     0.004968   1.648           pae_5g4                                                                                                                                                                                                                                                                                                                                                                                                                               
ss_bcs_vcc2v1_vbias2v7_70c      19.06         -21.55        36.78        0.8793           1.059               1.089                      9.502                 1.423                 1.414            0.1175           2.237                     0                                 15.83             -24.18            91.77            0.8869               1.101                   1.099                          6.426                     1.418                     2.594                         **-0.1037**                           23.88     71.54     1.043        5.906     0.005539   1.808           pae_5g4, switch_junction_5g4                                                                                                                                                                                                                                                                                                                                                                                                          
ss_bcs_vcc2v1_vbias3v3_0c       20.13         -21.3         33.32        0.879            1.061               1.088                      9.802                 1.47                  1.349            0.126            2.258                     0                                 16.96             -23.19            73.57            0.8869               1.077                   1.097                          6.484                     1.42                      3.199                         -0.07171                              23.67     71.96     1.093        5.748     0.004935   1.647           pae_5g4                                                                                                                                                                                                                                                                                                                                                                                                                               
ss_bcs_vcc2v1_vbias3v3_70c      19.07         -21.55        36.83        0.8793           1.059               1.092                      9.514                 1.423                 1.413            0.1176           2.238                     0                                 15.84             -23.89            87.97            0.8869               1.091                   1.102                          6.408                     1.418                     3.168                         -0.08981                              23.96     72.92     1.044        5.915     0.005524   1.807           pae_5g4                                                                                                                                                                                                                                                                                                                                                                                                                               
ff_wcs_vcc1v9_vbias2v7_0c       19.13         -19.45        31.5         0.8803           1.052               1.095                      8.699                 1.443                 1.324            0.1841           2.118                     0                                 18                -19.73            77.59            0.8875               1.073                   1.107                          7.668                     1.46                      2.67                          -0.04918                              24.23     62.96     1.086        3.968     0.005904   1.429           none                                                                                                                                                                                                                                                                                                                                                                                                                                  
ff_wcs_vcc1v9_vbias2v7_70c      18.06         -19.28        35.21        0.8804           1.051               1.096                      8.145                 1.365                 1.303            0.1734           2.099                     0                                 16.82             -19.34            92.6             0.8874               1.086                   1.109                          7.09                      1.378                     2.658                         -0.06003                              24.18     63.15     1.052        4.067     0.01452    1.584           none                                                                                                                                                                                                                                                                                                                                                                                                                                  
ff_wcs_vcc1v9_vbias3v3_0c       19.14         -19.46        31.55        0.8803           1.052               1.096                      8.729                 1.443                 1.324            0.1841           2.117                     0                                 18.01             -19.81            75.23            0.8875               1.066                   1.108                          7.697                     1.461                     3.263                         -0.0441                               24.34     64.45     1.087        3.969     0.005995   1.429           none                                                                                                                                                                                                                                                                                                                                                                                                                                  
ff_wcs_vcc1v9_vbias3v3_70c      18.07         -19.29        35.26        0.8804           1.051               1.097                      8.168                 1.365                 1.303            0.1735           2.1                       0                                 16.83             -19.46            89.58            0.8875               1.078                   1.109                          7.109                     1.38                      3.249                         -0.05303                              24.26     64.61     1.053        4.069     0.01511    1.584           none                                                                                                                                                                                                                                                                                                                                                                                                                                  
ff_wcs_vcc2v1_vbias2v7_0c       19.24         -19.45        31.13        0.8801           1.052               1.095                      8.737                 1.458                 1.389            0.1743           2.3                       0                                 18.13             -19.79            77.47            0.8874               1.073                   1.107                          7.817                     1.482                     2.67                          -0.04977                              23.64     68.99     1.136        4.685     0.005818   1.629           none                                                                                                                                                                                                                                                                                                                                                                                                                                  
ff_wcs_vcc2v1_vbias2v7_70c      18.29         -19.28        34.36        0.8802           1.051               1.096                      8.43                  1.39                  1.389            0.165            2.289                     0                                 17.08             -19.41            91.25            0.8873               1.086                   1.109                          7.505                     1.408                     2.659                         -0.06196                              24.48     71.38     1.108        4.766     0.01508    1.784           none                                                                                                                                                                                                                                                                                                                                                                                                                                  
ff_wcs_vcc2v1_vbias3v3_0c       19.25         -19.45        31.18        0.8801           1.052               1.095                      8.766                 1.458                 1.389            0.1744           2.3                       0                                 18.14             -19.88            75.09            0.8874               1.067                   1.108                          7.841                     1.483                     3.263                         -0.04461                              23.73     70.44     1.137        4.688     0.0059     1.629           none                                                                                                                                                                                                                                                                                                                                                                                                                                  
ff_wcs_vcc2v1_vbias3v3_70c      18.19         -19.29        34.83        0.8802           1.051               1.096                      8.217                 1.393                 1.392            0.1646           2.285                     0                                 16.97             -19.54            89.49            0.8874               1.078                   1.109                          7.271                     1.402                     3.25                          -0.054                                23.65     70.53     1.107        4.76      0.01571    1.784           none                                                                                                                                                                                                                                                                                                                                                                                                                                  
tt_typ_vcc1v9_vbias2v7_70c_l0v9 17.55         -27.81        37.43        0.8899           1.056               1.09                       no figure             no figure             no figure        no figure        no figure                 no figure                         14.12             -21.77            96.37            0.8972               1.094                   1.1                            no figure                 no figure                 no figure                     no figure                             not run   not run   not run      not run   not run    not run         op1db not measured, op1db_5g4 not measured, pae not measured, pae_5g4 not measured, switch_junction not measured, switch_junction_5g4 not measured, switch_voltage not measured, switch_voltage_5g4 not measured, vce_max not measured, vce_max_5g4 not measured                                                                                                                                                                      
tt_typ_vcc1v9_vbias2v7_70c_l1v1 19.2          -20.66        34.36        0.8702           1.052               1.098                      8.991                 1.376                 1.251            0.1406           2.103                     0                                 18.05             -18.25            88.47            0.8773               1.092                   1.111                          no figure                 no figure                 no figure                     no figure                             not run   not run   not run      not run   not run    not run         op1db_5g4 not measured, pae_5g4 not measured, switch_junction_5g4 not measured, switch_voltage_5g4 not measured, vce_max_5g4 not measured                                                                                                                                                                                                                                                                                             
tt_typ_vcc2v1_vbias3v3_0c_l0v9  no figure     no figure     no figure    no figure        no figure           no figure                  8.968                 1.424                 1.382            0.1632           2.253                     0                                 15.51             -20.35            77.04            0.8972               1.073                   1.099                          5.353                     1.361                     3.249                         -0.06588                              not run   not run   not run      not run   not run    not run         pae_5g4, mu_30ghz not measured, mu_30ghz_return not measured, rollett_delta not measured, rollett_k not measured, s11 not measured, s21 not measured, sleep_isolation not measured                                                                                                                                                                                                                                                    
tt_typ_vcc2v1_vbias3v3_0c_l1v1  no figure     no figure     no figure    no figure        no figure           no figure                  9.733                 1.548                 1.4              0.1313           2.416                     0                                 19.47             -18.62            70.33            0.8773               1.071                   1.109                          8.857                     1.585                     3.243                         -0.05263                              not run   not run   not run      not run   not run    not run         mu_30ghz not measured, mu_30ghz_return not measured, rollett_delta not measured, rollett_k not measured, s11 not measured, s21 not measured, sleep_isolation not measured                                                                                                                                                                                                                                                             
ss_wcs_vcc1v9_vbias2v7_70c_l0v9 17.15         -20.41        37.02        0.8904           1.053               1.091                      7.585                 1.299                 1.299            0.2175           2.03                      0                                 14.95             -28.25            100.1            0.8973               1.097                   1.103                          5.435                     1.291                     2.641                         -0.07887                              not run   not run   not run      not run   not run    not run         pae_5g4                                                                                                                                                                                                                                                                                                                                                                                                                               
ss_wcs_vcc1v9_vbias2v7_70c_l1v1 18.78         -17.28        34.22        0.8706           1.05                1.101                      8.544                 1.378                 1.281            0.1663           2.087                     0                                 17.89             -15.07            91.55            0.8774               1.095                   1.116                          8.025                     1.45                      2.632                         -0.06036                              not run   not run   not run      not run   not run    not run         none                                                                                                                                                                                                                                                                                                                                                                                                                                  
ss_wcs_vcc2v1_vbias3v3_0c_l0v9  18.34         -20.57        32.7         0.8901           1.054               1.091                      8.263                 1.384                 1.384            0.2283           2.214                     0                                 16.28             -25.97            81.49            0.8974               1.074                   1.102                          6.163                     1.379                     3.244                         -0.05826                              not run   not run   not run      not run   not run    not run         pae_5g4                                                                                                                                                                                                                                                                                                                                                                                                                               
ss_wcs_vcc2v1_vbias3v3_0c_l1v1  19.98         -17.42        30.28        0.8702           1.051               1.101                      9.199                 1.54                  1.42             0.1516           2.393                     0                                 19.22             -15.28            74.13            0.8775               1.073                   1.115                          8.797                     1.56                      3.236                         -0.04433                              not run   not run   not run      not run   not run    not run         none                                                                                                                                                                                                                                                                                                                                                                                                                                  
ff_bcs_vcc1v9_vbias2v7_70c_l0v9 17.98         -20.06        39.02        0.8894           1.061               1.084                      9.089                 1.373                 1.272            0.1338           2.037                     0                                 **12.58**         -17.12            92.52            0.897                1.092                   1.092                          **3.499**                 1.25                      2.634                         -0.09909                              not run   not run   not run      not run   not run    not run         op1db_5g4, pae_5g4, s21_5g4                                                                                                                                                                                                                                                                                                                                                                                                           
ff_bcs_vcc1v9_vbias2v7_70c_l1v1 19.66         -19.95        35.47        0.8697           1.057               1.09                       9.648                 1.393                 1.247            0.1156           2.114                     0                                 17.75             -21.94            85.27            0.8772               1.089                   1.1                            7.935                     1.452                     2.623                         -0.07704                              not run   not run   not run      not run   not run    not run         none                                                                                                                                                                                                                                                                                                                                                                                                                                  
ff_bcs_vcc2v1_vbias3v3_0c_l0v9  19.3          -19.87        34.52        0.889            1.063               1.082                      9.635                 1.474                 1.374            0.1369           2.243                     0                                 **13.87**         -16.31            73.18            0.8969               1.072                   1.089                          **3.883**                 1.344                     3.243                         -0.07342                              not run   not run   not run      not run   not run    not run         op1db_5g4, pae_5g4, s21_5g4                                                                                                                                                                                                                                                                                                                                                                                                           
ff_bcs_vcc2v1_vbias3v3_0c_l1v1  21            -19.9         31.46        0.8693           1.059               1.087                      10.2                  1.55                  1.387            0.1094           2.433                     0                                 19.17             -22.46            66.99            0.8771               1.069                   1.097                          8.548                     1.578                     3.235                         -0.05757                              not run   not run   not run      not run   not run    not run         none                                                                                                                                                                                                                                                                                                                                                                                                                                  
ss_bcs_vcc1v9_vbias2v7_70c_l0v9 17.98         -20.06        39.21        0.8894           1.061               1.085                      9.094                 1.374                 1.272            0.1339           2.016                     0                                 **12.65**         -17.49            95.99            0.8969               1.102                   1.094                          **3.608**                 1.247                     2.599                         **-0.1143**                           not run   not run   not run      not run   not run    not run         op1db_5g4, pae_5g4, s21_5g4, switch_junction_5g4                                                                                                                                                                                                                                                                                                                                                                                      
ss_bcs_vcc1v9_vbias2v7_70c_l1v1 19.66         -19.89        35.65        0.8697           1.057               1.091                      9.648                 1.395                 1.248            0.1157           2.076                     0                                 17.74             -21.71            88.84            0.8771               1.099                   1.102                          7.941                     1.449                     2.587                         -0.08858                              not run   not run   not run      not run   not run    not run         none                                                                                                                                                                                                                                                                                                                                                                                                                                  
ss_bcs_vcc2v1_vbias3v3_0c_l0v9  19.19         -19.87        35.06        0.8889           1.063               1.085                      9.431                 1.466                 1.369            0.1369           2.202                     0                                 **13.79**         -16.53            77.03            0.8969               1.079                   1.093                          **3.707**                 1.341                     3.204                         -0.08236                              not run   not run   not run      not run   not run    not run         op1db_5g4, pae_5g4, s21_5g4                                                                                                                                                                                                                                                                                                                                                                                                           
ss_bcs_vcc2v1_vbias3v3_0c_l1v1  20.88         -19.84        31.96        0.8692           1.059               1.091                      10.04                 1.541                 1.38             0.1089           2.386                     0                                 19.05             -22.32            70.75            0.877                1.076                   1.101                          8.338                     1.572                     3.195                         -0.06429                              not run   not run   not run      not run   not run    not run         none                                                                                                                                                                                                                                                                                                                                                                                                                                  
ff_wcs_vcc1v9_vbias2v7_70c_l0v9 17.15         -20.38        36.77        0.8904           1.053               1.091                      7.585                 1.302                 1.301            0.2171           2.035                     0                                 14.96             -27.3             97.3             0.8974               1.087                   1.103                          5.423                     1.294                     2.663                         -0.06908                              not run   not run   not run      not run   not run    not run         pae_5g4                                                                                                                                                                                                                                                                                                                                                                                                                               
ff_wcs_vcc1v9_vbias2v7_70c_l1v1 18.78         -17.3         33.97        0.8706           1.05                1.101                      8.544                 1.378                 1.283            0.1661           2.119                     0                                 17.89             -15.1             88.73            0.8775               1.085                   1.115                          8.024                     1.451                     2.654                         -0.05235                              not run   not run   not run      not run   not run    not run         none                                                                                                                                                                                                                                                                                                                                                                                                                                  
ff_wcs_vcc2v1_vbias3v3_0c_l0v9  18.34         -20.53        32.52        0.89             1.054               1.09                       8.245                 1.386                 1.386            0.2284           2.22                      0                                 16.28             -25.46            79.16            0.8974               1.067                   1.102                          6.141                     1.382                     3.267                         -0.05149                              not run   not run   not run      not run   not run    not run         pae_5g4                                                                                                                                                                                                                                                                                                                                                                                                                               
ff_wcs_vcc2v1_vbias3v3_0c_l1v1  19.98         -17.43        30.1         0.8702           1.05                1.101                      9.188                 1.54                  1.419            0.1514           2.424                     0                                 19.22             -15.3             71.81            0.8775               1.066                   1.114                          8.793                     1.561                     3.26                          -0.03912                              not run   not run   not run      not run   not run    not run         none                                                                                                                                                                                                                                                                                                                                                                                                                                  
=============================== ============= ============= ============ ================ =================== ========================== ===================== ===================== ================ ================ ========================= ================================= ================= ================= ================ ==================== ======================= ============================== ========================= ========================= ============================= ===================================== ========= ========= ============ ========= ========== =============== ======================================================================================================================================================================================================================================================================================================================================================================================================================================
