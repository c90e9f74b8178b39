# Accuracy of run ci-20261220T022454Z

Generated from `build/lib/summary.json`, `build/signoff/brinkliberty/report.json`, `build/signoff/brinkliberty/models/reference.tt_025C_1v80.csv`, `build/chain/summary.json (chain run ci-chain-20261220T023113Z)`. Every error is signed, (table - reference) / |reference| in percent, so a positive error is a table entry above its reference. Signoff's rows take ngspice at the same table point as the reference, at grid points, between points and bends alike. The kit's rows take the kit's own table entry at the same index.

In every histogram the end bins are open, and a value that lies exactly on a bin edge is counted in the bin above it.

| source | class | edge | corner | points | median | worst | worst point |
|---|---|---|---|---|---|---|---|
| signoff | delay | rise | tt_025C_0v30 | 14 | -0.12% | -1.17% | lpflow_inputiso0p_1/tt_025C_0v30/delay/A-X/rise/between |
| signoff | delay | rise | tt_025C_0v40 | 16 | -0.05% | -2.13% | lpflow_inputiso0p_1/tt_025C_0v40/delay/A-X/rise/between |
| signoff | delay | rise | tt_025C_1v80 | 16 | -0.15% | -2.06% | lpflow_isobufsrc_4/tt_025C_1v80/delay/A-X/rise/between |
| signoff | delay | fall | tt_025C_0v30 | 14 | -0.14% | -1.66% | lpflow_inputiso1n_1/tt_025C_0v30/delay/A-X/fall/between |
| signoff | delay | fall | tt_025C_0v40 | 16 | -0.04% | -2.03% | lpflow_inputiso1n_1/tt_025C_0v40/delay/A-X/fall/between |
| signoff | delay | fall | tt_025C_1v80 | 16 | -0.06% | -1.93% | lpflow_inputiso0p_1/tt_025C_1v80/delay/SLEEP-X/fall/between |
| signoff | transition | rise | tt_025C_0v30 | 14 | -1.27% | -2.42% | lpflow_isobufsrc_4/tt_025C_0v30/slew/A-X/rise |
| signoff | transition | rise | tt_025C_0v40 | 16 | -0.16% | +1.49% | lpflow_isobufsrc_4/tt_025C_0v40/slew/SLEEP-X/rise/between |
| signoff | transition | rise | tt_025C_1v80 | 16 | -0.22% | -0.65% | lpflow_clkbufkapwr_2/tt_025C_1v80/slew/A-X/rise |
| signoff | transition | fall | tt_025C_0v30 | 14 | -0.01% | -1.26% | lpflow_inputiso0p_1/tt_025C_0v30/slew/SLEEP-X/fall |
| signoff | transition | fall | tt_025C_0v40 | 16 | -0.29% | -1.11% | lpflow_inputiso0p_1/tt_025C_0v40/slew/SLEEP-X/fall |
| signoff | transition | fall | tt_025C_1v80 | 16 | -0.24% | -1.25% | lpflow_clkinvkapwr_8/tt_025C_1v80/slew/A-Y/fall/between |
| kit | delay | rise | tt_025C_1v80 | 480 | +1.13% | +21.14% | lpflow_inputiso1n_1/SLEEP_B-X/cell_rise at 5 0 |
| kit | delay | fall | tt_025C_1v80 | 510 | +3.99% | +78.40% | lpflow_isobufsrc_4/SLEEP-X/cell_fall at 10 0 |
| kit | transition | rise | tt_025C_1v80 | 480 | +0.98% | +21.30% | lpflow_inputiso1n_1/SLEEP_B-X/rise_transition at 3 0 |
| kit | transition | fall | tt_025C_1v80 | 510 | -2.04% | +25.20% | lpflow_isobufsrc_4/A-X/fall_transition at 3 0 |
| between-point check | delay | rise | tt_025C_0v30 | 653 | -0.52% | -2.49% | lpflow_inputiso1n_1/tt_025C_0v30/delay/A_X/rise/centre |
| between-point check | delay | rise | tt_025C_0v40 | 511 | -0.48% | -2.37% | lpflow_inputiso0p_1/tt_025C_0v40/delay/A_X/rise/centre |
| between-point check | delay | rise | tt_025C_1v80 | 494 | -0.51% | -2.29% | lpflow_isobufsrc_4/tt_025C_1v80/delay/A_X/rise/centre |
| between-point check | delay | fall | tt_025C_0v30 | 731 | -0.55% | -2.49% | lpflow_clkinvkapwr_8/tt_025C_0v30/delay/A_Y/fall/centre |
| between-point check | delay | fall | tt_025C_0v40 | 621 | -0.68% | -2.48% | lpflow_isobufsrc_4/tt_025C_0v40/delay/SLEEP_X/fall/centre |
| between-point check | delay | fall | tt_025C_1v80 | 524 | -0.73% | -2.49% | lpflow_inputiso0p_1/tt_025C_1v80/delay/SLEEP_X/fall/centre |
| between-point check | transition | rise | tt_025C_0v30 | 653 | +0.01% | +2.12% | lpflow_isobufsrc_4/tt_025C_0v30/transition/SLEEP_X/rise/centre |
| between-point check | transition | rise | tt_025C_0v40 | 511 | +0.03% | +2.12% | lpflow_isobufsrc_4/tt_025C_0v40/transition/SLEEP_X/rise/centre |
| between-point check | transition | rise | tt_025C_1v80 | 494 | +0.03% | -1.68% | lpflow_clkinvkapwr_8/tt_025C_1v80/transition/A_Y/rise/centre |
| between-point check | transition | fall | tt_025C_0v30 | 731 | +0.11% | +2.43% | lpflow_clkinvkapwr_8/tt_025C_0v30/transition/A_Y/fall/centre |
| between-point check | transition | fall | tt_025C_0v40 | 621 | +0.09% | +2.24% | lpflow_clkbufkapwr_2/tt_025C_0v40/transition/A_X/fall/centre |
| between-point check | transition | fall | tt_025C_1v80 | 524 | -0.21% | -2.45% | lpflow_clkbufkapwr_2/tt_025C_1v80/transition/A_X/fall/centre |
| chain, timed path view | stage | rise | tt_025C_0v30 | 5 | +7.42% | +10.80% | stage 3 |
| chain, timed path view | stage | rise | tt_025C_0v40 | 5 | +5.55% | +13.21% | stage 3 |
| chain, timed path view | stage | rise | tt_025C_1v80 | 5 | -1.08% | -7.32% | stage 2 |
| chain, timed path view | stage | fall | tt_025C_0v30 | 5 | +1.27% | -3.99% | stage 2 |
| chain, timed path view | stage | fall | tt_025C_0v40 | 5 | +2.07% | +3.64% | stage 4 |
| chain, timed path view | stage | fall | tt_025C_1v80 | 5 | +6.25% | +9.79% | stage 4 |
| chain, traversal view | stage | rise | tt_025C_0v30 | 5 | +8.33% | +11.05% | stage 3 |
| chain, traversal view | stage | rise | tt_025C_0v40 | 5 | +7.18% | +13.21% | stage 3 |
| chain, traversal view | stage | rise | tt_025C_1v80 | 5 | -0.66% | -7.22% | stage 2 |
| chain, traversal view | stage | fall | tt_025C_0v30 | 5 | +1.45% | -4.23% | stage 2 |
| chain, traversal view | stage | fall | tt_025C_0v40 | 5 | +2.33% | +3.65% | stage 4 |
| chain, traversal view | stage | fall | tt_025C_1v80 | 5 | +6.70% | +10.01% | stage 4 |

## Histograms

### delay, rise, tt_025C_0v30 (signoff)

14 points, median -0.12%, worst -1.17%.

```text
bin (%)     points
< -10            0
[-10, -5)        0
[-5, -2)         0
[-2, -1)         2  ##
[-1, -0.5)       2  ##
[-0.5, 0)        7  #######
[0, 0.5)         3  ###
[0.5, 1)         0
[1, 2)           0
[2, 5)           0
[5, 10)          0
>= 10            0
```

### delay, rise, tt_025C_0v40 (signoff)

16 points, median -0.05%, worst -2.13%.

```text
bin (%)     points
< -10            0
[-10, -5)        0
[-5, -2)         1  #
[-2, -1)         2  ##
[-1, -0.5)       1  #
[-0.5, 0)        7  #######
[0, 0.5)         5  #####
[0.5, 1)         0
[1, 2)           0
[2, 5)           0
[5, 10)          0
>= 10            0
```

### delay, rise, tt_025C_1v80 (signoff)

16 points, median -0.15%, worst -2.06%.

```text
bin (%)     points
< -10            0
[-10, -5)        0
[-5, -2)         2  ##
[-2, -1)         1  #
[-1, -0.5)       2  ##
[-0.5, 0)        8  ########
[0, 0.5)         3  ###
[0.5, 1)         0
[1, 2)           0
[2, 5)           0
[5, 10)          0
>= 10            0
```

### delay, fall, tt_025C_0v30 (signoff)

14 points, median -0.14%, worst -1.66%.

```text
bin (%)     points
< -10            0
[-10, -5)        0
[-5, -2)         0
[-2, -1)         1  #
[-1, -0.5)       2  ##
[-0.5, 0)        6  ######
[0, 0.5)         5  #####
[0.5, 1)         0
[1, 2)           0
[2, 5)           0
[5, 10)          0
>= 10            0
```

### delay, fall, tt_025C_0v40 (signoff)

16 points, median -0.04%, worst -2.03%.

```text
bin (%)     points
< -10            0
[-10, -5)        0
[-5, -2)         1  #
[-2, -1)         2  ##
[-1, -0.5)       2  ##
[-0.5, 0)        4  ####
[0, 0.5)         7  #######
[0.5, 1)         0
[1, 2)           0
[2, 5)           0
[5, 10)          0
>= 10            0
```

### delay, fall, tt_025C_1v80 (signoff)

16 points, median -0.06%, worst -1.93%.

```text
bin (%)     points
< -10            0
[-10, -5)        0
[-5, -2)         0
[-2, -1)         5  #####
[-1, -0.5)       1  #
[-0.5, 0)        6  ######
[0, 0.5)         4  ####
[0.5, 1)         0
[1, 2)           0
[2, 5)           0
[5, 10)          0
>= 10            0
```

### transition, rise, tt_025C_0v30 (signoff)

14 points, median -1.27%, worst -2.42%.

```text
bin (%)     points
< -10            0
[-10, -5)        0
[-5, -2)         2  ##
[-2, -1)         6  ######
[-1, -0.5)       5  #####
[-0.5, 0)        0
[0, 0.5)         1  #
[0.5, 1)         0
[1, 2)           0
[2, 5)           0
[5, 10)          0
>= 10            0
```

### transition, rise, tt_025C_0v40 (signoff)

16 points, median -0.16%, worst +1.49%.

```text
bin (%)     points
< -10            0
[-10, -5)        0
[-5, -2)         0
[-2, -1)         0
[-1, -0.5)       5  #####
[-0.5, 0)        7  #######
[0, 0.5)         3  ###
[0.5, 1)         0
[1, 2)           1  #
[2, 5)           0
[5, 10)          0
>= 10            0
```

### transition, rise, tt_025C_1v80 (signoff)

16 points, median -0.22%, worst -0.65%.

```text
bin (%)     points
< -10            0
[-10, -5)        0
[-5, -2)         0
[-2, -1)         0
[-1, -0.5)       2  ##
[-0.5, 0)       12  ############
[0, 0.5)         2  ##
[0.5, 1)         0
[1, 2)           0
[2, 5)           0
[5, 10)          0
>= 10            0
```

### transition, fall, tt_025C_0v30 (signoff)

14 points, median -0.01%, worst -1.26%.

```text
bin (%)     points
< -10            0
[-10, -5)        0
[-5, -2)         0
[-2, -1)         1  #
[-1, -0.5)       2  ##
[-0.5, 0)        4  ####
[0, 0.5)         4  ####
[0.5, 1)         2  ##
[1, 2)           1  #
[2, 5)           0
[5, 10)          0
>= 10            0
```

### transition, fall, tt_025C_0v40 (signoff)

16 points, median -0.29%, worst -1.11%.

```text
bin (%)     points
< -10            0
[-10, -5)        0
[-5, -2)         0
[-2, -1)         1  #
[-1, -0.5)       5  #####
[-0.5, 0)        5  #####
[0, 0.5)         5  #####
[0.5, 1)         0
[1, 2)           0
[2, 5)           0
[5, 10)          0
>= 10            0
```

### transition, fall, tt_025C_1v80 (signoff)

16 points, median -0.24%, worst -1.25%.

```text
bin (%)     points
< -10            0
[-10, -5)        0
[-5, -2)         0
[-2, -1)         1  #
[-1, -0.5)       4  ####
[-0.5, 0)        9  #########
[0, 0.5)         2  ##
[0.5, 1)         0
[1, 2)           0
[2, 5)           0
[5, 10)          0
>= 10            0
```

### delay, rise, tt_025C_1v80 (kit)

480 points, median +1.13%, worst +21.14%.

```text
bin (%)     points  (# = 4 points)
< -10            4  #
[-10, -5)       68  #################
[-5, -2)        63  ################
[-2, -1)        36  #########
[-1, -0.5)      13  ####
[-0.5, 0)       15  ####
[0, 0.5)        18  #####
[0.5, 1)        19  #####
[1, 2)          22  ######
[2, 5)          42  ###########
[5, 10)         51  #############
>= 10          129  #################################
```

### delay, fall, tt_025C_1v80 (kit)

510 points, median +3.99%, worst +78.40%.

```text
bin (%)     points  (# = 4 points)
< -10           12  ###
[-10, -5)       33  #########
[-5, -2)        76  ###################
[-2, -1)        24  ######
[-1, -0.5)      10  ###
[-0.5, 0)       15  ####
[0, 0.5)        20  #####
[0.5, 1)         8  ##
[1, 2)          12  ###
[2, 5)          68  #################
[5, 10)        125  ################################
>= 10          107  ###########################
```

### transition, rise, tt_025C_1v80 (kit)

480 points, median +0.98%, worst +21.30%.

```text
bin (%)     points  (# = 5 points)
< -10           25  #####
[-10, -5)       68  ##############
[-5, -2)        47  ##########
[-2, -1)        22  #####
[-1, -0.5)      31  #######
[-0.5, 0)       21  #####
[0, 0.5)        16  ####
[0.5, 1)        12  ###
[1, 2)           9  ##
[2, 5)          31  #######
[5, 10)         18  ####
>= 10          180  ####################################
```

### transition, fall, tt_025C_1v80 (kit)

510 points, median -2.04%, worst +25.20%.

```text
bin (%)     points  (# = 4 points)
< -10           39  ##########
[-10, -5)       66  #################
[-5, -2)       153  #######################################
[-2, -1)        42  ###########
[-1, -0.5)      20  #####
[-0.5, 0)       14  ####
[0, 0.5)        21  ######
[0.5, 1)        12  ###
[1, 2)          14  ####
[2, 5)          57  ###############
[5, 10)         40  ##########
>= 10           32  ########
```

### delay, rise, tt_025C_0v30 (between-point check)

653 points, median -0.52%, worst -2.49%.

```text
bin (%)     points  (# = 8 points)
< -10            0
[-10, -5)        0
[-5, -2)        18  ###
[-2, -1)       132  #################
[-1, -0.5)     186  ########################
[-0.5, 0)      289  #####################################
[0, 0.5)        28  ####
[0.5, 1)         0
[1, 2)           0
[2, 5)           0
[5, 10)          0
>= 10            0
```

### delay, rise, tt_025C_0v40 (between-point check)

511 points, median -0.48%, worst -2.37%.

```text
bin (%)     points  (# = 6 points)
< -10            0
[-10, -5)        0
[-5, -2)        13  ###
[-2, -1)       112  ###################
[-1, -0.5)     122  #####################
[-0.5, 0)      231  #######################################
[0, 0.5)        33  ######
[0.5, 1)         0
[1, 2)           0
[2, 5)           0
[5, 10)          0
>= 10            0
```

### delay, rise, tt_025C_1v80 (between-point check)

494 points, median -0.51%, worst -2.29%.

```text
bin (%)     points  (# = 6 points)
< -10            0
[-10, -5)        0
[-5, -2)         9  ##
[-2, -1)       105  ##################
[-1, -0.5)     136  #######################
[-0.5, 0)      220  #####################################
[0, 0.5)        24  ####
[0.5, 1)         0
[1, 2)           0
[2, 5)           0
[5, 10)          0
>= 10            0
```

### delay, fall, tt_025C_0v30 (between-point check)

731 points, median -0.55%, worst -2.49%.

```text
bin (%)     points  (# = 8 points)
< -10            0
[-10, -5)        0
[-5, -2)        21  ###
[-2, -1)       133  #################
[-1, -0.5)     243  ###############################
[-0.5, 0)      319  ########################################
[0, 0.5)        15  ##
[0.5, 1)         0
[1, 2)           0
[2, 5)           0
[5, 10)          0
>= 10            0
```

### delay, fall, tt_025C_0v40 (between-point check)

621 points, median -0.68%, worst -2.48%.

```text
bin (%)     points  (# = 6 points)
< -10            0
[-10, -5)        0
[-5, -2)        38  #######
[-2, -1)       181  ###############################
[-1, -0.5)     169  #############################
[-0.5, 0)      213  ####################################
[0, 0.5)        20  ####
[0.5, 1)         0
[1, 2)           0
[2, 5)           0
[5, 10)          0
>= 10            0
```

### delay, fall, tt_025C_1v80 (between-point check)

524 points, median -0.73%, worst -2.49%.

```text
bin (%)     points  (# = 5 points)
< -10            0
[-10, -5)        0
[-5, -2)        16  ####
[-2, -1)       154  ###############################
[-1, -0.5)     186  ######################################
[-0.5, 0)      154  ###############################
[0, 0.5)        14  ###
[0.5, 1)         0
[1, 2)           0
[2, 5)           0
[5, 10)          0
>= 10            0
```

### transition, rise, tt_025C_0v30 (between-point check)

653 points, median +0.01%, worst +2.12%.

```text
bin (%)     points  (# = 11 points)
< -10            0
[-10, -5)        0
[-5, -2)         0
[-2, -1)         1  #
[-1, -0.5)      12  ##
[-0.5, 0)      168  ################
[0, 0.5)       403  #####################################
[0.5, 1)        47  #####
[1, 2)          21  ##
[2, 5)           1  #
[5, 10)          0
>= 10            0
```

### transition, rise, tt_025C_0v40 (between-point check)

511 points, median +0.03%, worst +2.12%.

```text
bin (%)     points  (# = 9 points)
< -10            0
[-10, -5)        0
[-5, -2)         0
[-2, -1)         0
[-1, -0.5)       1  #
[-0.5, 0)      100  ############
[0, 0.5)       348  #######################################
[0.5, 1)        38  #####
[1, 2)          22  ###
[2, 5)           2  #
[5, 10)          0
>= 10            0
```

### transition, rise, tt_025C_1v80 (between-point check)

494 points, median +0.03%, worst -1.68%.

```text
bin (%)     points  (# = 9 points)
< -10            0
[-10, -5)        0
[-5, -2)         0
[-2, -1)        12  ##
[-1, -0.5)      28  ####
[-0.5, 0)       96  ###########
[0, 0.5)       334  ######################################
[0.5, 1)        19  ###
[1, 2)           5  #
[2, 5)           0
[5, 10)          0
>= 10            0
```

### transition, fall, tt_025C_0v30 (between-point check)

731 points, median +0.11%, worst +2.43%.

```text
bin (%)     points  (# = 9 points)
< -10            0
[-10, -5)        0
[-5, -2)         0
[-2, -1)         0
[-1, -0.5)       4  #
[-0.5, 0)      177  ####################
[0, 0.5)       360  ########################################
[0.5, 1)       105  ############
[1, 2)          75  #########
[2, 5)          10  ##
[5, 10)          0
>= 10            0
```

### transition, fall, tt_025C_0v40 (between-point check)

621 points, median +0.09%, worst +2.24%.

```text
bin (%)     points  (# = 7 points)
< -10            0
[-10, -5)        0
[-5, -2)         0
[-2, -1)         7  #
[-1, -0.5)      75  ###########
[-0.5, 0)      129  ###################
[0, 0.5)       280  ########################################
[0.5, 1)        82  ############
[1, 2)          45  #######
[2, 5)           3  #
[5, 10)          0
>= 10            0
```

### transition, fall, tt_025C_1v80 (between-point check)

524 points, median -0.21%, worst -2.45%.

```text
bin (%)     points  (# = 6 points)
< -10            0
[-10, -5)        0
[-5, -2)         4  #
[-2, -1)         8  ##
[-1, -0.5)      85  ###############
[-0.5, 0)      225  ######################################
[0, 0.5)       161  ###########################
[0.5, 1)        32  ######
[1, 2)           9  ##
[2, 5)           0
[5, 10)          0
>= 10            0
```

### stage, rise, tt_025C_0v30 (chain, timed path view)

5 points, median +7.42%, worst +10.80%.

```text
bin (%)     points
< -10            0
[-10, -5)        0
[-5, -2)         1  #
[-2, -1)         0
[-1, -0.5)       0
[-0.5, 0)        0
[0, 0.5)         0
[0.5, 1)         0
[1, 2)           0
[2, 5)           1  #
[5, 10)          2  ##
>= 10            1  #
```

### stage, rise, tt_025C_0v40 (chain, timed path view)

5 points, median +5.55%, worst +13.21%.

```text
bin (%)     points
< -10            0
[-10, -5)        0
[-5, -2)         1  #
[-2, -1)         0
[-1, -0.5)       0
[-0.5, 0)        0
[0, 0.5)         0
[0.5, 1)         0
[1, 2)           0
[2, 5)           1  #
[5, 10)          1  #
>= 10            2  ##
```

### stage, rise, tt_025C_1v80 (chain, timed path view)

5 points, median -1.08%, worst -7.32%.

```text
bin (%)     points
< -10            0
[-10, -5)        1  #
[-5, -2)         1  #
[-2, -1)         1  #
[-1, -0.5)       1  #
[-0.5, 0)        0
[0, 0.5)         1  #
[0.5, 1)         0
[1, 2)           0
[2, 5)           0
[5, 10)          0
>= 10            0
```

### stage, fall, tt_025C_0v30 (chain, timed path view)

5 points, median +1.27%, worst -3.99%.

```text
bin (%)     points
< -10            0
[-10, -5)        0
[-5, -2)         1  #
[-2, -1)         0
[-1, -0.5)       0
[-0.5, 0)        0
[0, 0.5)         1  #
[0.5, 1)         0
[1, 2)           3  ###
[2, 5)           0
[5, 10)          0
>= 10            0
```

### stage, fall, tt_025C_0v40 (chain, timed path view)

5 points, median +2.07%, worst +3.64%.

```text
bin (%)     points
< -10            0
[-10, -5)        0
[-5, -2)         1  #
[-2, -1)         0
[-1, -0.5)       0
[-0.5, 0)        0
[0, 0.5)         0
[0.5, 1)         0
[1, 2)           1  #
[2, 5)           3  ###
[5, 10)          0
>= 10            0
```

### stage, fall, tt_025C_1v80 (chain, timed path view)

5 points, median +6.25%, worst +9.79%.

```text
bin (%)     points
< -10            0
[-10, -5)        0
[-5, -2)         1  #
[-2, -1)         0
[-1, -0.5)       0
[-0.5, 0)        0
[0, 0.5)         0
[0.5, 1)         0
[1, 2)           0
[2, 5)           1  #
[5, 10)          3  ###
>= 10            0
```

### stage, rise, tt_025C_0v30 (chain, traversal view)

5 points, median +8.33%, worst +11.05%.

```text
bin (%)     points
< -10            0
[-10, -5)        0
[-5, -2)         1  #
[-2, -1)         0
[-1, -0.5)       0
[-0.5, 0)        0
[0, 0.5)         0
[0.5, 1)         0
[1, 2)           0
[2, 5)           1  #
[5, 10)          2  ##
>= 10            1  #
```

### stage, rise, tt_025C_0v40 (chain, traversal view)

5 points, median +7.18%, worst +13.21%.

```text
bin (%)     points
< -10            0
[-10, -5)        0
[-5, -2)         1  #
[-2, -1)         0
[-1, -0.5)       0
[-0.5, 0)        0
[0, 0.5)         0
[0.5, 1)         0
[1, 2)           0
[2, 5)           0
[5, 10)          2  ##
>= 10            2  ##
```

### stage, rise, tt_025C_1v80 (chain, traversal view)

5 points, median -0.66%, worst -7.22%.

```text
bin (%)     points
< -10            0
[-10, -5)        1  #
[-5, -2)         1  #
[-2, -1)         0
[-1, -0.5)       1  #
[-0.5, 0)        0
[0, 0.5)         1  #
[0.5, 1)         1  #
[1, 2)           0
[2, 5)           0
[5, 10)          0
>= 10            0
```

### stage, fall, tt_025C_0v30 (chain, traversal view)

5 points, median +1.45%, worst -4.23%.

```text
bin (%)     points
< -10            0
[-10, -5)        0
[-5, -2)         1  #
[-2, -1)         0
[-1, -0.5)       0
[-0.5, 0)        0
[0, 0.5)         1  #
[0.5, 1)         0
[1, 2)           1  #
[2, 5)           2  ##
[5, 10)          0
>= 10            0
```

### stage, fall, tt_025C_0v40 (chain, traversal view)

5 points, median +2.33%, worst +3.65%.

```text
bin (%)     points
< -10            0
[-10, -5)        0
[-5, -2)         1  #
[-2, -1)         0
[-1, -0.5)       0
[-0.5, 0)        0
[0, 0.5)         0
[0.5, 1)         0
[1, 2)           1  #
[2, 5)           3  ###
[5, 10)          0
>= 10            0
```

### stage, fall, tt_025C_1v80 (chain, traversal view)

5 points, median +6.70%, worst +10.01%.

```text
bin (%)     points
< -10            0
[-10, -5)        0
[-5, -2)         1  #
[-2, -1)         0
[-1, -0.5)       0
[-0.5, 0)        0
[0, 0.5)         0
[0.5, 1)         0
[1, 2)           0
[2, 5)           1  #
[5, 10)          2  ##
>= 10            1  #
```

## Not in the histograms

| figures | points | reason |
|---|---|---|
| signoff capacitance | 24 | signoff states these in words only, with no table_ps or ngspice_ps |
| signoff energy | 15 | signoff states these in words only, with no table_ps or ngspice_ps |
| signoff leakage | 50 | signoff states these in words only, with no table_ps or ngspice_ps |
| between-point checks of lpflow_isobufsrc_4 SLEEP_X/fall at tt_025C_0v30 | 324 | the table is left out of the library (reports/grids.md) |
| second simulation | not kept | its rows are not kept; reports/second.md gives the worst of each corner and figure |

The same histograms are drawn in `build/reports/accuracy.png`, which is not committed.
