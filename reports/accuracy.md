# Accuracy of run ci-20261220T181332Z

Generated from `build/lib/summary.json`, `build/signoff/brinkliberty/report.json`, `build/signoff/brinkliberty/models/reference.tt_025C_1v80.csv`, `build/chain/summary.json (chain run ci-chain-20261220T182854Z), build/fanout/summary.json (fanout run ci-fanout-20261220T183328Z)`. Every error is signed, (table - reference) / |reference| in percent, so a positive error is a table entry above its reference. Signoff's rows take ngspice at the same table point as the reference, at grid points, between points and bends alike. The kit's rows take the kit's own table entry at the same index.

In every histogram the end bins are open, and a value that lies exactly on a bin edge is counted in the bin above it.

| source | class | edge | corner | points | median | worst | worst point |
|---|---|---|---|---|---|---|---|
| signoff | delay | rise | tt_025C_0v30 | 20 | -0.11% | -1.23% | lpflow_inputiso0p_1/tt_025C_0v30/delay/A-X/rise/between |
| signoff | delay | rise | tt_025C_0v40 | 20 | -0.04% | -2.16% | lpflow_isobufsrc_4/tt_025C_0v40/delay/SLEEP-X/rise/between |
| signoff | delay | rise | tt_025C_1v80 | 20 | -0.16% | -2.06% | lpflow_isobufsrc_4/tt_025C_1v80/delay/A-X/rise/between |
| signoff | delay | fall | tt_025C_0v30 | 23 | -0.10% | -3.55% | lpflow_inputisolatch_1/tt_025C_0v30/delay/SLEEP_B-Q/fall/between |
| signoff | delay | fall | tt_025C_0v40 | 20 | -0.18% | -2.15% | lpflow_inputiso1n_1/tt_025C_0v40/delay/SLEEP_B-X/fall/between |
| signoff | delay | fall | tt_025C_1v80 | 20 | -0.06% | -2.12% | lpflow_inputisolatch_1/tt_025C_1v80/delay/SLEEP_B-Q/fall/between |
| signoff | transition | rise | tt_025C_0v30 | 20 | -1.16% | -3.22% | lpflow_inputiso0p_1/tt_025C_0v30/slew/SLEEP-X/rise/between |
| signoff | transition | rise | tt_025C_0v40 | 20 | -0.16% | -0.92% | lpflow_clkbufkapwr_2/tt_025C_0v40/slew/A-X/rise/between |
| signoff | transition | rise | tt_025C_1v80 | 20 | -0.22% | -0.65% | lpflow_clkbufkapwr_2/tt_025C_1v80/slew/A-X/rise |
| signoff | transition | fall | tt_025C_0v30 | 23 | -0.41% | +1.94% | lpflow_inputisolatch_1/tt_025C_0v30/slew/SLEEP_B-Q/fall/between |
| signoff | transition | fall | tt_025C_0v40 | 20 | -0.25% | +2.00% | lpflow_inputisolatch_1/tt_025C_0v40/slew/SLEEP_B-Q/fall/between |
| signoff | transition | fall | tt_025C_1v80 | 20 | -0.24% | -1.43% | lpflow_inputisolatch_1/tt_025C_1v80/slew/SLEEP_B-Q/fall/between |
| kit | delay | rise | tt_025C_1v80 | 569 | +1.71% | +21.14% | lpflow_inputiso1n_1/SLEEP_B-X/cell_rise at 5 0 |
| kit | delay | fall | tt_025C_1v80 | 580 | +3.79% | +78.41% | lpflow_isobufsrc_4/SLEEP-X/cell_fall at 10 0 |
| kit | transition | rise | tt_025C_1v80 | 569 | +3.65% | +21.30% | lpflow_inputiso1n_1/SLEEP_B-X/rise_transition at 3 0 |
| kit | transition | fall | tt_025C_1v80 | 580 | -1.82% | +25.20% | lpflow_isobufsrc_4/A-X/fall_transition at 3 0 |
| kit | constraint | rise | tt_025C_1v80 | 34 | -23.76% | -1477.55% | lpflow_inputisolatch_1/SLEEP_B-D/rise_constraint at 2 3 |
| kit | constraint | fall | tt_025C_1v80 | 14 | -9.25% | +65.06% | lpflow_inputisolatch_1/SLEEP_B-D/fall_constraint at 3 1 |
| between-point check | delay | rise | tt_025C_0v30 | 881 | -0.47% | -2.25% | lpflow_clkinvkapwr_8/tt_025C_0v30/delay/A_Y/rise/centre |
| between-point check | delay | rise | tt_025C_0v40 | 743 | -0.51% | -2.44% | lpflow_inputisolatch_1/tt_025C_0v40/delay/D_Q/rise/centre |
| between-point check | delay | rise | tt_025C_1v80 | 586 | -0.49% | -2.29% | lpflow_isobufsrc_4/tt_025C_1v80/delay/A_X/rise/centre |
| between-point check | delay | fall | tt_025C_0v30 | 1122 | -0.55% | -2.34% | lpflow_inputiso0p_1/tt_025C_0v30/delay/SLEEP_X/fall/centre |
| between-point check | delay | fall | tt_025C_0v40 | 982 | -0.55% | -2.41% | lpflow_clkinvkapwr_8/tt_025C_0v40/delay/A_Y/fall/centre |
| between-point check | delay | fall | tt_025C_1v80 | 560 | -0.72% | -2.48% | lpflow_inputiso0p_1/tt_025C_1v80/delay/SLEEP_X/fall/centre |
| between-point check | transition | rise | tt_025C_0v30 | 881 | +0.01% | +2.37% | lpflow_clkinvkapwr_8/tt_025C_0v30/transition/A_Y/rise/centre |
| between-point check | transition | rise | tt_025C_0v40 | 743 | +0.01% | +2.22% | lpflow_isobufsrc_4/tt_025C_0v40/transition/SLEEP_X/rise/centre |
| between-point check | transition | rise | tt_025C_1v80 | 586 | +0.04% | -1.69% | lpflow_clkinvkapwr_8/tt_025C_1v80/transition/A_Y/rise/centre |
| between-point check | transition | fall | tt_025C_0v30 | 1122 | +0.12% | +2.14% | lpflow_isobufsrc_4/tt_025C_0v30/transition/SLEEP_X/fall/centre |
| between-point check | transition | fall | tt_025C_0v40 | 982 | +0.09% | +2.46% | lpflow_inputiso1n_1/tt_025C_0v40/transition/A_X/fall/centre |
| between-point check | transition | fall | tt_025C_1v80 | 560 | -0.21% | -2.45% | lpflow_clkbufkapwr_2/tt_025C_1v80/transition/A_X/fall/centre |
| chain, timed path view | stage | rise | tt_025C_0v30 | 5 | -4.27% | -14.81% | stage 2 |
| chain, timed path view | stage | rise | tt_025C_0v40 | 5 | -4.96% | -12.79% | stage 2 |
| chain, timed path view | stage | rise | tt_025C_1v80 | 5 | -4.55% | -8.59% | stage 2 |
| chain, timed path view | stage | fall | tt_025C_0v30 | 5 | -0.58% | -5.88% | stage 2 |
| chain, timed path view | stage | fall | tt_025C_0v40 | 5 | -0.36% | -6.06% | stage 2 |
| chain, timed path view | stage | fall | tt_025C_1v80 | 5 | +3.01% | -7.16% | stage 2 |
| chain, traversal view | stage | rise | tt_025C_0v30 | 5 | -3.73% | -13.83% | stage 2 |
| chain, traversal view | stage | rise | tt_025C_0v40 | 5 | -3.24% | -12.15% | stage 2 |
| chain, traversal view | stage | rise | tt_025C_1v80 | 5 | -3.79% | -8.35% | stage 2 |
| chain, traversal view | stage | fall | tt_025C_0v30 | 5 | -0.57% | -5.96% | stage 2 |
| chain, traversal view | stage | fall | tt_025C_0v40 | 5 | -0.35% | -6.13% | stage 2 |
| chain, traversal view | stage | fall | tt_025C_1v80 | 5 | +3.33% | -6.88% | stage 2 |
| fanout, stage delay | stage | rise | tt_025C_0v30 | 16 | +0.02% | -12.34% | stage 2 |
| fanout, stage delay | stage | rise | tt_025C_0v40 | 16 | +0.05% | -18.87% | stage 2 |
| fanout, stage delay | stage | rise | tt_025C_1v80 | 16 | +2.20% | -9.20% | stage 1 |
| fanout, stage delay | stage | fall | tt_025C_0v30 | 16 | -0.05% | -9.68% | stage 2 |
| fanout, stage delay | stage | fall | tt_025C_0v40 | 16 | +0.00% | -13.87% | stage 2 |
| fanout, stage delay | stage | fall | tt_025C_1v80 | 16 | +0.78% | -14.86% | stage 2 |
| fanout, stage slew | stage | rise | tt_025C_0v30 | 16 | -0.23% | -40.26% | stage 1 |
| fanout, stage slew | stage | rise | tt_025C_0v40 | 16 | -0.07% | -44.49% | stage 2 |
| fanout, stage slew | stage | rise | tt_025C_1v80 | 16 | -0.28% | -35.81% | stage 2 |
| fanout, stage slew | stage | fall | tt_025C_0v30 | 16 | -0.39% | -48.11% | stage 1 |
| fanout, stage slew | stage | fall | tt_025C_0v40 | 16 | -0.15% | -34.23% | stage 2 |
| fanout, stage slew | stage | fall | tt_025C_1v80 | 16 | -0.42% | -27.40% | stage 2 |
| fanout, two-stage path | stage | rise | tt_025C_0v30 | 8 | -0.61% | -5.58% | stage path |
| fanout, two-stage path | stage | rise | tt_025C_0v40 | 8 | +0.38% | -7.29% | stage path |
| fanout, two-stage path | stage | rise | tt_025C_1v80 | 8 | +1.69% | -8.23% | stage path |
| fanout, two-stage path | stage | fall | tt_025C_0v30 | 8 | -0.97% | -3.31% | stage path |
| fanout, two-stage path | stage | fall | tt_025C_0v40 | 8 | +0.07% | +5.89% | stage path |
| fanout, two-stage path | stage | fall | tt_025C_1v80 | 8 | +0.70% | +3.32% | stage path |

## Histograms

### delay, rise, tt_025C_0v30 (signoff)

20 points, median -0.11%, worst -1.23%.

```text
bin (%)     points
< -10            0
[-10, -5)        0
[-5, -2)         0
[-2, -1)         2  ##
[-1, -0.5)       3  ###
[-0.5, 0)        9  #########
[0, 0.5)         6  ######
[0.5, 1)         0
[1, 2)           0
[2, 5)           0
[5, 10)          0
>= 10            0
```

### delay, rise, tt_025C_0v40 (signoff)

20 points, median -0.04%, worst -2.16%.

```text
bin (%)     points
< -10            0
[-10, -5)        0
[-5, -2)         1  #
[-2, -1)         2  ##
[-1, -0.5)       1  #
[-0.5, 0)        8  ########
[0, 0.5)         8  ########
[0.5, 1)         0
[1, 2)           0
[2, 5)           0
[5, 10)          0
>= 10            0
```

### delay, rise, tt_025C_1v80 (signoff)

20 points, median -0.16%, worst -2.06%.

```text
bin (%)     points
< -10            0
[-10, -5)        0
[-5, -2)         2  ##
[-2, -1)         1  #
[-1, -0.5)       2  ##
[-0.5, 0)       13  #############
[0, 0.5)         2  ##
[0.5, 1)         0
[1, 2)           0
[2, 5)           0
[5, 10)          0
>= 10            0
```

### delay, fall, tt_025C_0v30 (signoff)

23 points, median -0.10%, worst -3.55%.

```text
bin (%)     points
< -10            0
[-10, -5)        0
[-5, -2)         1  #
[-2, -1)         0
[-1, -0.5)       2  ##
[-0.5, 0)       10  ##########
[0, 0.5)        10  ##########
[0.5, 1)         0
[1, 2)           0
[2, 5)           0
[5, 10)          0
>= 10            0
```

### delay, fall, tt_025C_0v40 (signoff)

20 points, median -0.18%, worst -2.15%.

```text
bin (%)     points
< -10            0
[-10, -5)        0
[-5, -2)         1  #
[-2, -1)         1  #
[-1, -0.5)       5  #####
[-0.5, 0)        7  #######
[0, 0.5)         6  ######
[0.5, 1)         0
[1, 2)           0
[2, 5)           0
[5, 10)          0
>= 10            0
```

### delay, fall, tt_025C_1v80 (signoff)

20 points, median -0.06%, worst -2.12%.

```text
bin (%)     points
< -10            0
[-10, -5)        0
[-5, -2)         1  #
[-2, -1)         7  #######
[-1, -0.5)       1  #
[-0.5, 0)        6  ######
[0, 0.5)         5  #####
[0.5, 1)         0
[1, 2)           0
[2, 5)           0
[5, 10)          0
>= 10            0
```

### transition, rise, tt_025C_0v30 (signoff)

20 points, median -1.16%, worst -3.22%.

```text
bin (%)     points
< -10            0
[-10, -5)        0
[-5, -2)         6  ######
[-2, -1)         7  #######
[-1, -0.5)       7  #######
[-0.5, 0)        0
[0, 0.5)         0
[0.5, 1)         0
[1, 2)           0
[2, 5)           0
[5, 10)          0
>= 10            0
```

### transition, rise, tt_025C_0v40 (signoff)

20 points, median -0.16%, worst -0.92%.

```text
bin (%)     points
< -10            0
[-10, -5)        0
[-5, -2)         0
[-2, -1)         0
[-1, -0.5)       5  #####
[-0.5, 0)       10  ##########
[0, 0.5)         3  ###
[0.5, 1)         2  ##
[1, 2)           0
[2, 5)           0
[5, 10)          0
>= 10            0
```

### transition, rise, tt_025C_1v80 (signoff)

20 points, median -0.22%, worst -0.65%.

```text
bin (%)     points
< -10            0
[-10, -5)        0
[-5, -2)         0
[-2, -1)         0
[-1, -0.5)       2  ##
[-0.5, 0)       16  ################
[0, 0.5)         2  ##
[0.5, 1)         0
[1, 2)           0
[2, 5)           0
[5, 10)          0
>= 10            0
```

### transition, fall, tt_025C_0v30 (signoff)

23 points, median -0.41%, worst +1.94%.

```text
bin (%)     points
< -10            0
[-10, -5)        0
[-5, -2)         0
[-2, -1)         3  ###
[-1, -0.5)       7  #######
[-0.5, 0)        3  ###
[0, 0.5)         6  ######
[0.5, 1)         3  ###
[1, 2)           1  #
[2, 5)           0
[5, 10)          0
>= 10            0
```

### transition, fall, tt_025C_0v40 (signoff)

20 points, median -0.25%, worst +2.00%.

```text
bin (%)     points
< -10            0
[-10, -5)        0
[-5, -2)         0
[-2, -1)         2  ##
[-1, -0.5)       3  ###
[-0.5, 0)        9  #########
[0, 0.5)         2  ##
[0.5, 1)         3  ###
[1, 2)           1  #
[2, 5)           0
[5, 10)          0
>= 10            0
```

### transition, fall, tt_025C_1v80 (signoff)

20 points, median -0.24%, worst -1.43%.

```text
bin (%)     points
< -10            0
[-10, -5)        0
[-5, -2)         0
[-2, -1)         2  ##
[-1, -0.5)       5  #####
[-0.5, 0)       11  ###########
[0, 0.5)         2  ##
[0.5, 1)         0
[1, 2)           0
[2, 5)           0
[5, 10)          0
>= 10            0
```

### delay, rise, tt_025C_1v80 (kit)

569 points, median +1.71%, worst +21.14%.

```text
bin (%)     points  (# = 4 points)
< -10            4  #
[-10, -5)       71  ##################
[-5, -2)        71  ##################
[-2, -1)        36  #########
[-1, -0.5)      16  ####
[-0.5, 0)       19  #####
[0, 0.5)        22  ######
[0.5, 1)        23  ######
[1, 2)          33  #########
[2, 5)          60  ###############
[5, 10)         71  ##################
>= 10          143  ####################################
```

### delay, fall, tt_025C_1v80 (kit)

580 points, median +3.79%, worst +78.41%.

```text
bin (%)     points  (# = 4 points)
< -10           12  ###
[-10, -5)       33  #########
[-5, -2)        78  ####################
[-2, -1)        26  #######
[-1, -0.5)      13  ####
[-0.5, 0)       21  ######
[0, 0.5)        21  ######
[0.5, 1)         9  ###
[1, 2)          23  ######
[2, 5)          84  #####################
[5, 10)        147  #####################################
>= 10          113  #############################
```

### transition, rise, tt_025C_1v80 (kit)

569 points, median +3.65%, worst +21.30%.

```text
bin (%)     points  (# = 6 points)
< -10           25  #####
[-10, -5)       68  ############
[-5, -2)        47  ########
[-2, -1)        22  ####
[-1, -0.5)      32  ######
[-0.5, 0)       22  ####
[0, 0.5)        16  ###
[0.5, 1)        14  ###
[1, 2)           9  ##
[2, 5)          53  #########
[5, 10)         37  #######
>= 10          224  ######################################
```

### transition, fall, tt_025C_1v80 (kit)

580 points, median -1.82%, worst +25.20%.

```text
bin (%)     points  (# = 5 points)
< -10           39  ########
[-10, -5)       71  ###############
[-5, -2)       169  ##################################
[-2, -1)        43  #########
[-1, -0.5)      27  ######
[-0.5, 0)       15  ###
[0, 0.5)        21  #####
[0.5, 1)        12  ###
[1, 2)          14  ###
[2, 5)          67  ##############
[5, 10)         70  ##############
>= 10           32  #######
```

### constraint, rise, tt_025C_1v80 (kit)

34 points, median -23.76%, worst -1477.55%.

```text
bin (%)     points
< -10           18  ##################
[-10, -5)        0
[-5, -2)         0
[-2, -1)         0
[-1, -0.5)       0
[-0.5, 0)        0
[0, 0.5)         0
[0.5, 1)         0
[1, 2)           0
[2, 5)           0
[5, 10)          0
>= 10           16  ################
```

### constraint, fall, tt_025C_1v80 (kit)

14 points, median -9.25%, worst +65.06%.

```text
bin (%)     points
< -10            7  #######
[-10, -5)        1  #
[-5, -2)         0
[-2, -1)         0
[-1, -0.5)       0
[-0.5, 0)        0
[0, 0.5)         0
[0.5, 1)         0
[1, 2)           0
[2, 5)           1  #
[5, 10)          1  #
>= 10            4  ####
```

### delay, rise, tt_025C_0v30 (between-point check)

881 points, median -0.47%, worst -2.25%.

```text
bin (%)     points  (# = 11 points)
< -10            0
[-10, -5)        0
[-5, -2)        15  ##
[-2, -1)       169  ################
[-1, -0.5)     237  ######################
[-0.5, 0)      423  #######################################
[0, 0.5)        37  ####
[0.5, 1)         0
[1, 2)           0
[2, 5)           0
[5, 10)          0
>= 10            0
```

### delay, rise, tt_025C_0v40 (between-point check)

743 points, median -0.51%, worst -2.44%.

```text
bin (%)     points  (# = 8 points)
< -10            0
[-10, -5)        0
[-5, -2)        23  ###
[-2, -1)       184  #######################
[-1, -0.5)     169  ######################
[-0.5, 0)      319  ########################################
[0, 0.5)        48  ######
[0.5, 1)         0
[1, 2)           0
[2, 5)           0
[5, 10)          0
>= 10            0
```

### delay, rise, tt_025C_1v80 (between-point check)

586 points, median -0.49%, worst -2.29%.

```text
bin (%)     points  (# = 7 points)
< -10            0
[-10, -5)        0
[-5, -2)         9  ##
[-2, -1)       120  ##################
[-1, -0.5)     162  ########################
[-0.5, 0)      270  #######################################
[0, 0.5)        25  ####
[0.5, 1)         0
[1, 2)           0
[2, 5)           0
[5, 10)          0
>= 10            0
```

### delay, fall, tt_025C_0v30 (between-point check)

1122 points, median -0.55%, worst -2.34%.

```text
bin (%)     points  (# = 13 points)
< -10            0
[-10, -5)        0
[-5, -2)        14  ##
[-2, -1)       218  #################
[-1, -0.5)     384  ##############################
[-0.5, 0)      482  ######################################
[0, 0.5)        24  ##
[0.5, 1)         0
[1, 2)           0
[2, 5)           0
[5, 10)          0
>= 10            0
```

### delay, fall, tt_025C_0v40 (between-point check)

982 points, median -0.55%, worst -2.41%.

```text
bin (%)     points  (# = 11 points)
< -10            0
[-10, -5)        0
[-5, -2)        13  ##
[-2, -1)       241  ######################
[-1, -0.5)     283  ##########################
[-0.5, 0)      428  #######################################
[0, 0.5)        17  ##
[0.5, 1)         0
[1, 2)           0
[2, 5)           0
[5, 10)          0
>= 10            0
```

### delay, fall, tt_025C_1v80 (between-point check)

560 points, median -0.72%, worst -2.48%.

```text
bin (%)     points  (# = 6 points)
< -10            0
[-10, -5)        0
[-5, -2)        15  ###
[-2, -1)       161  ###########################
[-1, -0.5)     202  ##################################
[-0.5, 0)      168  ############################
[0, 0.5)        14  ###
[0.5, 1)         0
[1, 2)           0
[2, 5)           0
[5, 10)          0
>= 10            0
```

### transition, rise, tt_025C_0v30 (between-point check)

881 points, median +0.01%, worst +2.37%.

```text
bin (%)     points  (# = 14 points)
< -10            0
[-10, -5)        0
[-5, -2)         0
[-2, -1)         8  #
[-1, -0.5)      18  ##
[-0.5, 0)      225  #################
[0, 0.5)       560  ########################################
[0.5, 1)        49  ####
[1, 2)          19  ##
[2, 5)           2  #
[5, 10)          0
>= 10            0
```

### transition, rise, tt_025C_0v40 (between-point check)

743 points, median +0.01%, worst +2.22%.

```text
bin (%)     points  (# = 12 points)
< -10            0
[-10, -5)        0
[-5, -2)         1  #
[-2, -1)         7  #
[-1, -0.5)      23  ##
[-0.5, 0)      169  ###############
[0, 0.5)       456  ######################################
[0.5, 1)        48  ####
[1, 2)          38  ####
[2, 5)           1  #
[5, 10)          0
>= 10            0
```

### transition, rise, tt_025C_1v80 (between-point check)

586 points, median +0.04%, worst -1.69%.

```text
bin (%)     points  (# = 10 points)
< -10            0
[-10, -5)        0
[-5, -2)         0
[-2, -1)        11  ##
[-1, -0.5)      28  ###
[-0.5, 0)      128  #############
[0, 0.5)       392  ########################################
[0.5, 1)        22  ###
[1, 2)           5  #
[2, 5)           0
[5, 10)          0
>= 10            0
```

### transition, fall, tt_025C_0v30 (between-point check)

1122 points, median +0.12%, worst +2.14%.

```text
bin (%)     points  (# = 12 points)
< -10            0
[-10, -5)        0
[-5, -2)         0
[-2, -1)         4  #
[-1, -0.5)      11  #
[-0.5, 0)      319  ###########################
[0, 0.5)       479  ########################################
[0.5, 1)       196  #################
[1, 2)         108  #########
[2, 5)           5  #
[5, 10)          0
>= 10            0
```

### transition, fall, tt_025C_0v40 (between-point check)

982 points, median +0.09%, worst +2.46%.

```text
bin (%)     points  (# = 12 points)
< -10            0
[-10, -5)        0
[-5, -2)         5  #
[-2, -1)        31  ###
[-1, -0.5)      76  #######
[-0.5, 0)      195  #################
[0, 0.5)       453  ######################################
[0.5, 1)       129  ###########
[1, 2)          88  ########
[2, 5)           5  #
[5, 10)          0
>= 10            0
```

### transition, fall, tt_025C_1v80 (between-point check)

560 points, median -0.21%, worst -2.45%.

```text
bin (%)     points  (# = 6 points)
< -10            0
[-10, -5)        0
[-5, -2)         4  #
[-2, -1)        14  ###
[-1, -0.5)      96  ################
[-0.5, 0)      222  #####################################
[0, 0.5)       176  ##############################
[0.5, 1)        39  #######
[1, 2)           9  ##
[2, 5)           0
[5, 10)          0
>= 10            0
```

### stage, rise, tt_025C_0v30 (chain, timed path view)

5 points, median -4.27%, worst -14.81%.

```text
bin (%)     points
< -10            1  #
[-10, -5)        1  #
[-5, -2)         1  #
[-2, -1)         1  #
[-1, -0.5)       1  #
[-0.5, 0)        0
[0, 0.5)         0
[0.5, 1)         0
[1, 2)           0
[2, 5)           0
[5, 10)          0
>= 10            0
```

### stage, rise, tt_025C_0v40 (chain, timed path view)

5 points, median -4.96%, worst -12.79%.

```text
bin (%)     points
< -10            1  #
[-10, -5)        1  #
[-5, -2)         1  #
[-2, -1)         0
[-1, -0.5)       0
[-0.5, 0)        1  #
[0, 0.5)         0
[0.5, 1)         0
[1, 2)           1  #
[2, 5)           0
[5, 10)          0
>= 10            0
```

### stage, rise, tt_025C_1v80 (chain, timed path view)

5 points, median -4.55%, worst -8.59%.

```text
bin (%)     points
< -10            0
[-10, -5)        2  ##
[-5, -2)         2  ##
[-2, -1)         1  #
[-1, -0.5)       0
[-0.5, 0)        0
[0, 0.5)         0
[0.5, 1)         0
[1, 2)           0
[2, 5)           0
[5, 10)          0
>= 10            0
```

### stage, fall, tt_025C_0v30 (chain, timed path view)

5 points, median -0.58%, worst -5.88%.

```text
bin (%)     points
< -10            0
[-10, -5)        2  ##
[-5, -2)         0
[-2, -1)         0
[-1, -0.5)       1  #
[-0.5, 0)        2  ##
[0, 0.5)         0
[0.5, 1)         0
[1, 2)           0
[2, 5)           0
[5, 10)          0
>= 10            0
```

### stage, fall, tt_025C_0v40 (chain, timed path view)

5 points, median -0.36%, worst -6.06%.

```text
bin (%)     points
< -10            0
[-10, -5)        1  #
[-5, -2)         1  #
[-2, -1)         0
[-1, -0.5)       0
[-0.5, 0)        3  ###
[0, 0.5)         0
[0.5, 1)         0
[1, 2)           0
[2, 5)           0
[5, 10)          0
>= 10            0
```

### stage, fall, tt_025C_1v80 (chain, timed path view)

5 points, median +3.01%, worst -7.16%.

```text
bin (%)     points
< -10            0
[-10, -5)        1  #
[-5, -2)         1  #
[-2, -1)         0
[-1, -0.5)       0
[-0.5, 0)        0
[0, 0.5)         0
[0.5, 1)         0
[1, 2)           0
[2, 5)           3  ###
[5, 10)          0
>= 10            0
```

### stage, rise, tt_025C_0v30 (chain, traversal view)

5 points, median -3.73%, worst -13.83%.

```text
bin (%)     points
< -10            1  #
[-10, -5)        1  #
[-5, -2)         1  #
[-2, -1)         1  #
[-1, -0.5)       1  #
[-0.5, 0)        0
[0, 0.5)         0
[0.5, 1)         0
[1, 2)           0
[2, 5)           0
[5, 10)          0
>= 10            0
```

### stage, rise, tt_025C_0v40 (chain, traversal view)

5 points, median -3.24%, worst -12.15%.

```text
bin (%)     points
< -10            1  #
[-10, -5)        0
[-5, -2)         2  ##
[-2, -1)         0
[-1, -0.5)       0
[-0.5, 0)        0
[0, 0.5)         1  #
[0.5, 1)         0
[1, 2)           0
[2, 5)           1  #
[5, 10)          0
>= 10            0
```

### stage, rise, tt_025C_1v80 (chain, traversal view)

5 points, median -3.79%, worst -8.35%.

```text
bin (%)     points
< -10            0
[-10, -5)        2  ##
[-5, -2)         2  ##
[-2, -1)         1  #
[-1, -0.5)       0
[-0.5, 0)        0
[0, 0.5)         0
[0.5, 1)         0
[1, 2)           0
[2, 5)           0
[5, 10)          0
>= 10            0
```

### stage, fall, tt_025C_0v30 (chain, traversal view)

5 points, median -0.57%, worst -5.96%.

```text
bin (%)     points
< -10            0
[-10, -5)        1  #
[-5, -2)         1  #
[-2, -1)         0
[-1, -0.5)       1  #
[-0.5, 0)        1  #
[0, 0.5)         1  #
[0.5, 1)         0
[1, 2)           0
[2, 5)           0
[5, 10)          0
>= 10            0
```

### stage, fall, tt_025C_0v40 (chain, traversal view)

5 points, median -0.35%, worst -6.13%.

```text
bin (%)     points
< -10            0
[-10, -5)        1  #
[-5, -2)         1  #
[-2, -1)         0
[-1, -0.5)       0
[-0.5, 0)        2  ##
[0, 0.5)         1  #
[0.5, 1)         0
[1, 2)           0
[2, 5)           0
[5, 10)          0
>= 10            0
```

### stage, fall, tt_025C_1v80 (chain, traversal view)

5 points, median +3.33%, worst -6.88%.

```text
bin (%)     points
< -10            0
[-10, -5)        1  #
[-5, -2)         1  #
[-2, -1)         0
[-1, -0.5)       0
[-0.5, 0)        0
[0, 0.5)         0
[0.5, 1)         0
[1, 2)           0
[2, 5)           3  ###
[5, 10)          0
>= 10            0
```

### stage, rise, tt_025C_0v30 (fanout, stage delay)

16 points, median +0.02%, worst -12.34%.

```text
bin (%)     points
< -10            1  #
[-10, -5)        0
[-5, -2)         3  ###
[-2, -1)         2  ##
[-1, -0.5)       0
[-0.5, 0)        1  #
[0, 0.5)         6  ######
[0.5, 1)         2  ##
[1, 2)           1  #
[2, 5)           0
[5, 10)          0
>= 10            0
```

### stage, rise, tt_025C_0v40 (fanout, stage delay)

16 points, median +0.05%, worst -18.87%.

```text
bin (%)     points
< -10            1  #
[-10, -5)        0
[-5, -2)         0
[-2, -1)         1  #
[-1, -0.5)       0
[-0.5, 0)        2  ##
[0, 0.5)         7  #######
[0.5, 1)         2  ##
[1, 2)           2  ##
[2, 5)           0
[5, 10)          1  #
>= 10            0
```

### stage, rise, tt_025C_1v80 (fanout, stage delay)

16 points, median +2.20%, worst -9.20%.

```text
bin (%)     points
< -10            0
[-10, -5)        1  #
[-5, -2)         0
[-2, -1)         2  ##
[-1, -0.5)       2  ##
[-0.5, 0)        0
[0, 0.5)         0
[0.5, 1)         1  #
[1, 2)           1  #
[2, 5)           8  ########
[5, 10)          1  #
>= 10            0
```

### stage, fall, tt_025C_0v30 (fanout, stage delay)

16 points, median -0.05%, worst -9.68%.

```text
bin (%)     points
< -10            0
[-10, -5)        2  ##
[-5, -2)         2  ##
[-2, -1)         1  #
[-1, -0.5)       2  ##
[-0.5, 0)        2  ##
[0, 0.5)         5  #####
[0.5, 1)         1  #
[1, 2)           0
[2, 5)           1  #
[5, 10)          0
>= 10            0
```

### stage, fall, tt_025C_0v40 (fanout, stage delay)

16 points, median +0.00%, worst -13.87%.

```text
bin (%)     points
< -10            1  #
[-10, -5)        1  #
[-5, -2)         0
[-2, -1)         0
[-1, -0.5)       1  #
[-0.5, 0)        5  #####
[0, 0.5)         4  ####
[0.5, 1)         1  #
[1, 2)           0
[2, 5)           2  ##
[5, 10)          0
>= 10            1  #
```

### stage, fall, tt_025C_1v80 (fanout, stage delay)

16 points, median +0.78%, worst -14.86%.

```text
bin (%)     points
< -10            1  #
[-10, -5)        1  #
[-5, -2)         0
[-2, -1)         1  #
[-1, -0.5)       1  #
[-0.5, 0)        0
[0, 0.5)         3  ###
[0.5, 1)         2  ##
[1, 2)           4  ####
[2, 5)           2  ##
[5, 10)          1  #
>= 10            0
```

### stage, rise, tt_025C_0v30 (fanout, stage slew)

16 points, median -0.23%, worst -40.26%.

```text
bin (%)     points
< -10            4  ####
[-10, -5)        0
[-5, -2)         2  ##
[-2, -1)         0
[-1, -0.5)       1  #
[-0.5, 0)        5  #####
[0, 0.5)         4  ####
[0.5, 1)         0
[1, 2)           0
[2, 5)           0
[5, 10)          0
>= 10            0
```

### stage, rise, tt_025C_0v40 (fanout, stage slew)

16 points, median -0.07%, worst -44.49%.

```text
bin (%)     points
< -10            2  ##
[-10, -5)        0
[-5, -2)         1  #
[-2, -1)         2  ##
[-1, -0.5)       2  ##
[-0.5, 0)        1  #
[0, 0.5)         6  ######
[0.5, 1)         1  #
[1, 2)           1  #
[2, 5)           0
[5, 10)          0
>= 10            0
```

### stage, rise, tt_025C_1v80 (fanout, stage slew)

16 points, median -0.28%, worst -35.81%.

```text
bin (%)     points
< -10            2  ##
[-10, -5)        0
[-5, -2)         1  #
[-2, -1)         2  ##
[-1, -0.5)       1  #
[-0.5, 0)        5  #####
[0, 0.5)         1  #
[0.5, 1)         1  #
[1, 2)           1  #
[2, 5)           1  #
[5, 10)          1  #
>= 10            0
```

### stage, fall, tt_025C_0v30 (fanout, stage slew)

16 points, median -0.39%, worst -48.11%.

```text
bin (%)     points
< -10            4  ####
[-10, -5)        2  ##
[-5, -2)         1  #
[-2, -1)         0
[-1, -0.5)       0
[-0.5, 0)        7  #######
[0, 0.5)         2  ##
[0.5, 1)         0
[1, 2)           0
[2, 5)           0
[5, 10)          0
>= 10            0
```

### stage, fall, tt_025C_0v40 (fanout, stage slew)

16 points, median -0.15%, worst -34.23%.

```text
bin (%)     points
< -10            3  ###
[-10, -5)        0
[-5, -2)         2  ##
[-2, -1)         0
[-1, -0.5)       1  #
[-0.5, 0)        3  ###
[0, 0.5)         7  #######
[0.5, 1)         0
[1, 2)           0
[2, 5)           0
[5, 10)          0
>= 10            0
```

### stage, fall, tt_025C_1v80 (fanout, stage slew)

16 points, median -0.42%, worst -27.40%.

```text
bin (%)     points
< -10            4  ####
[-10, -5)        0
[-5, -2)         0
[-2, -1)         0
[-1, -0.5)       2  ##
[-0.5, 0)        4  ####
[0, 0.5)         2  ##
[0.5, 1)         0
[1, 2)           2  ##
[2, 5)           2  ##
[5, 10)          0
>= 10            0
```

### stage, rise, tt_025C_0v30 (fanout, two-stage path)

8 points, median -0.61%, worst -5.58%.

```text
bin (%)     points
< -10            0
[-10, -5)        1  #
[-5, -2)         2  ##
[-2, -1)         0
[-1, -0.5)       1  #
[-0.5, 0)        1  #
[0, 0.5)         1  #
[0.5, 1)         2  ##
[1, 2)           0
[2, 5)           0
[5, 10)          0
>= 10            0
```

### stage, rise, tt_025C_0v40 (fanout, two-stage path)

8 points, median +0.38%, worst -7.29%.

```text
bin (%)     points
< -10            0
[-10, -5)        1  #
[-5, -2)         0
[-2, -1)         0
[-1, -0.5)       1  #
[-0.5, 0)        0
[0, 0.5)         3  ###
[0.5, 1)         2  ##
[1, 2)           0
[2, 5)           1  #
[5, 10)          0
>= 10            0
```

### stage, rise, tt_025C_1v80 (fanout, two-stage path)

8 points, median +1.69%, worst -8.23%.

```text
bin (%)     points
< -10            0
[-10, -5)        1  #
[-5, -2)         0
[-2, -1)         0
[-1, -0.5)       0
[-0.5, 0)        0
[0, 0.5)         0
[0.5, 1)         1  #
[1, 2)           3  ###
[2, 5)           3  ###
[5, 10)          0
>= 10            0
```

### stage, fall, tt_025C_0v30 (fanout, two-stage path)

8 points, median -0.97%, worst -3.31%.

```text
bin (%)     points
< -10            0
[-10, -5)        0
[-5, -2)         3  ###
[-2, -1)         1  #
[-1, -0.5)       0
[-0.5, 0)        2  ##
[0, 0.5)         1  #
[0.5, 1)         1  #
[1, 2)           0
[2, 5)           0
[5, 10)          0
>= 10            0
```

### stage, fall, tt_025C_0v40 (fanout, two-stage path)

8 points, median +0.07%, worst +5.89%.

```text
bin (%)     points
< -10            0
[-10, -5)        0
[-5, -2)         2  ##
[-2, -1)         0
[-1, -0.5)       0
[-0.5, 0)        2  ##
[0, 0.5)         1  #
[0.5, 1)         1  #
[1, 2)           1  #
[2, 5)           0
[5, 10)          1  #
>= 10            0
```

### stage, fall, tt_025C_1v80 (fanout, two-stage path)

8 points, median +0.70%, worst +3.32%.

```text
bin (%)     points
< -10            0
[-10, -5)        0
[-5, -2)         0
[-2, -1)         0
[-1, -0.5)       1  #
[-0.5, 0)        0
[0, 0.5)         2  ##
[0.5, 1)         2  ##
[1, 2)           1  #
[2, 5)           2  ##
[5, 10)          0
>= 10            0
```

## Not in the histograms

| figures | points | reason |
|---|---|---|
| signoff capacitance | 30 | signoff states these in words only, with no table_ps or ngspice_ps |
| signoff energy | 18 | signoff states these in words only, with no table_ps or ngspice_ps |
| signoff hold | 4 | signoff states these in words only, with no table_ps or ngspice_ps |
| signoff leakage | 61 | signoff states these in words only, with no table_ps or ngspice_ps |
| signoff pulse | 3 | signoff states these in words only, with no table_ps or ngspice_ps |
| signoff setup | 4 | signoff states these in words only, with no table_ps or ngspice_ps |
| between-point checks of lpflow_inputisolatch_1 hold/fall at tt_025C_0v30 | 25 | each centre is a band of the error over the constraint's bound, decided by runs about the reading, not a number (reports/latch.md) |
| between-point checks of lpflow_inputisolatch_1 hold/fall at tt_025C_0v40 | 42 | each centre is a band of the error over the constraint's bound, decided by runs about the reading, not a number (reports/latch.md) |
| between-point checks of lpflow_inputisolatch_1 hold/fall at tt_025C_1v80 | 12 | each centre is a band of the error over the constraint's bound, decided by runs about the reading, not a number (reports/latch.md) |
| between-point checks of lpflow_inputisolatch_1 hold/rise at tt_025C_0v30 | 30 | each centre is a band of the error over the constraint's bound, decided by runs about the reading, not a number (reports/latch.md) |
| between-point checks of lpflow_inputisolatch_1 hold/rise at tt_025C_0v40 | 42 | each centre is a band of the error over the constraint's bound, decided by runs about the reading, not a number (reports/latch.md) |
| between-point checks of lpflow_inputisolatch_1 hold/rise at tt_025C_1v80 | 25 | each centre is a band of the error over the constraint's bound, decided by runs about the reading, not a number (reports/latch.md) |
| between-point checks of lpflow_inputisolatch_1 pulse/rise at tt_025C_0v30 | 6 | each centre is a band of the error over the constraint's bound, decided by runs about the reading, not a number (reports/latch.md) |
| between-point checks of lpflow_inputisolatch_1 pulse/rise at tt_025C_0v40 | 6 | each centre is a band of the error over the constraint's bound, decided by runs about the reading, not a number (reports/latch.md) |
| between-point checks of lpflow_inputisolatch_1 pulse/rise at tt_025C_1v80 | 3 | each centre is a band of the error over the constraint's bound, decided by runs about the reading, not a number (reports/latch.md) |
| between-point checks of lpflow_inputisolatch_1 setup/fall at tt_025C_0v30 | 25 | each centre is a band of the error over the constraint's bound, decided by runs about the reading, not a number (reports/latch.md) |
| between-point checks of lpflow_inputisolatch_1 setup/fall at tt_025C_0v40 | 40 | each centre is a band of the error over the constraint's bound, decided by runs about the reading, not a number (reports/latch.md) |
| between-point checks of lpflow_inputisolatch_1 setup/fall at tt_025C_1v80 | 15 | each centre is a band of the error over the constraint's bound, decided by runs about the reading, not a number (reports/latch.md) |
| between-point checks of lpflow_inputisolatch_1 setup/rise at tt_025C_0v30 | 30 | each centre is a band of the error over the constraint's bound, decided by runs about the reading, not a number (reports/latch.md) |
| between-point checks of lpflow_inputisolatch_1 setup/rise at tt_025C_0v40 | 25 | each centre is a band of the error over the constraint's bound, decided by runs about the reading, not a number (reports/latch.md) |
| between-point checks of lpflow_inputisolatch_1 setup/rise at tt_025C_1v80 | 25 | each centre is a band of the error over the constraint's bound, decided by runs about the reading, not a number (reports/latch.md) |
| second simulation | not kept | its rows are not kept; reports/second.md gives the worst of each corner and figure |

The same histograms are drawn in `build/reports/accuracy.png`, which is not committed.
