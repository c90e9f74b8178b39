# Accuracy of run ci-20261220T082236Z

Generated from `build/lib/summary.json`, `build/signoff/brinkliberty/report.json`, `build/signoff/brinkliberty/models/reference.tt_025C_1v80.csv`, `build/chain/summary.json (chain run ci-chain-20261220T083020Z)`. Every error is signed, (table - reference) / |reference| in percent, so a positive error is a table entry above its reference. Signoff's rows take ngspice at the same table point as the reference, at grid points, between points and bends alike. The kit's rows take the kit's own table entry at the same index.

In every histogram the end bins are open, and a value that lies exactly on a bin edge is counted in the bin above it.

| source | class | edge | corner | points | median | worst | worst point |
|---|---|---|---|---|---|---|---|
| signoff | delay | rise | tt_025C_0v30 | 18 | -0.12% | -1.17% | lpflow_inputiso0p_1/tt_025C_0v30/delay/A-X/rise/between |
| signoff | delay | rise | tt_025C_0v40 | 20 | -0.07% | -2.13% | lpflow_inputiso0p_1/tt_025C_0v40/delay/A-X/rise/between |
| signoff | delay | rise | tt_025C_1v80 | 20 | -0.16% | -2.06% | lpflow_isobufsrc_4/tt_025C_1v80/delay/A-X/rise/between |
| signoff | delay | fall | tt_025C_0v30 | 21 | -0.10% | -3.38% | lpflow_inputisolatch_1/tt_025C_0v30/delay/SLEEP_B-Q/fall/between |
| signoff | delay | fall | tt_025C_0v40 | 20 | -0.10% | -2.03% | lpflow_inputiso1n_1/tt_025C_0v40/delay/A-X/fall/between |
| signoff | delay | fall | tt_025C_1v80 | 20 | -0.06% | -2.12% | lpflow_inputisolatch_1/tt_025C_1v80/delay/SLEEP_B-Q/fall/between |
| signoff | transition | rise | tt_025C_0v30 | 18 | -1.20% | -2.42% | lpflow_isobufsrc_4/tt_025C_0v30/slew/A-X/rise |
| signoff | transition | rise | tt_025C_0v40 | 20 | -0.16% | +1.49% | lpflow_isobufsrc_4/tt_025C_0v40/slew/SLEEP-X/rise/between |
| signoff | transition | rise | tt_025C_1v80 | 20 | -0.22% | -0.65% | lpflow_clkbufkapwr_2/tt_025C_1v80/slew/A-X/rise |
| signoff | transition | fall | tt_025C_0v30 | 21 | -0.23% | +1.66% | lpflow_inputisolatch_1/tt_025C_0v30/slew/SLEEP_B-Q/fall/between |
| signoff | transition | fall | tt_025C_0v40 | 20 | -0.29% | -1.11% | lpflow_inputiso0p_1/tt_025C_0v40/slew/SLEEP-X/fall |
| signoff | transition | fall | tt_025C_1v80 | 20 | -0.24% | -1.43% | lpflow_inputisolatch_1/tt_025C_1v80/slew/SLEEP_B-Q/fall/between |
| kit | delay | rise | tt_025C_1v80 | 569 | +1.71% | +21.14% | lpflow_inputiso1n_1/SLEEP_B-X/cell_rise at 5 0 |
| kit | delay | fall | tt_025C_1v80 | 580 | +3.79% | +78.40% | lpflow_isobufsrc_4/SLEEP-X/cell_fall at 10 0 |
| kit | transition | rise | tt_025C_1v80 | 569 | +3.65% | +21.30% | lpflow_inputiso1n_1/SLEEP_B-X/rise_transition at 3 0 |
| kit | transition | fall | tt_025C_1v80 | 580 | -1.81% | +25.20% | lpflow_isobufsrc_4/A-X/fall_transition at 3 0 |
| kit | constraint | rise | tt_025C_1v80 | 34 | -23.65% | -1454.31% | lpflow_inputisolatch_1/SLEEP_B-D/rise_constraint at 2 3 |
| kit | constraint | fall | tt_025C_1v80 | 14 | -9.27% | +66.73% | lpflow_inputisolatch_1/SLEEP_B-D/fall_constraint at 3 1 |
| between-point check | delay | rise | tt_025C_0v30 | 813 | -0.51% | -2.49% | lpflow_inputiso1n_1/tt_025C_0v30/delay/A_X/rise/centre |
| between-point check | delay | rise | tt_025C_0v40 | 637 | -0.49% | -2.37% | lpflow_inputiso0p_1/tt_025C_0v40/delay/A_X/rise/centre |
| between-point check | delay | rise | tt_025C_1v80 | 586 | -0.50% | -2.29% | lpflow_isobufsrc_4/tt_025C_1v80/delay/A_X/rise/centre |
| between-point check | delay | fall | tt_025C_0v30 | 821 | -0.50% | -2.49% | lpflow_clkinvkapwr_8/tt_025C_0v30/delay/A_Y/fall/centre |
| between-point check | delay | fall | tt_025C_0v40 | 693 | -0.58% | -2.48% | lpflow_isobufsrc_4/tt_025C_0v40/delay/SLEEP_X/fall/centre |
| between-point check | delay | fall | tt_025C_1v80 | 560 | -0.72% | -2.49% | lpflow_inputiso0p_1/tt_025C_1v80/delay/SLEEP_X/fall/centre |
| between-point check | transition | rise | tt_025C_0v30 | 813 | +0.01% | +2.12% | lpflow_isobufsrc_4/tt_025C_0v30/transition/SLEEP_X/rise/centre |
| between-point check | transition | rise | tt_025C_0v40 | 637 | +0.02% | +2.12% | lpflow_isobufsrc_4/tt_025C_0v40/transition/SLEEP_X/rise/centre |
| between-point check | transition | rise | tt_025C_1v80 | 586 | +0.04% | -1.68% | lpflow_clkinvkapwr_8/tt_025C_1v80/transition/A_Y/rise/centre |
| between-point check | transition | fall | tt_025C_0v30 | 821 | +0.13% | +2.43% | lpflow_clkinvkapwr_8/tt_025C_0v30/transition/A_Y/fall/centre |
| between-point check | transition | fall | tt_025C_0v40 | 693 | +0.10% | +2.24% | lpflow_clkbufkapwr_2/tt_025C_0v40/transition/A_X/fall/centre |
| between-point check | transition | fall | tt_025C_1v80 | 560 | -0.21% | -2.45% | lpflow_clkbufkapwr_2/tt_025C_1v80/transition/A_X/fall/centre |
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

18 points, median -0.12%, worst -1.17%.

```text
bin (%)     points
< -10            0
[-10, -5)        0
[-5, -2)         0
[-2, -1)         2  ##
[-1, -0.5)       3  ###
[-0.5, 0)        9  #########
[0, 0.5)         4  ####
[0.5, 1)         0
[1, 2)           0
[2, 5)           0
[5, 10)          0
>= 10            0
```

### delay, rise, tt_025C_0v40 (signoff)

20 points, median -0.07%, worst -2.13%.

```text
bin (%)     points
< -10            0
[-10, -5)        0
[-5, -2)         1  #
[-2, -1)         2  ##
[-1, -0.5)       1  #
[-0.5, 0)       11  ###########
[0, 0.5)         5  #####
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
[-0.5, 0)       12  ############
[0, 0.5)         3  ###
[0.5, 1)         0
[1, 2)           0
[2, 5)           0
[5, 10)          0
>= 10            0
```

### delay, fall, tt_025C_0v30 (signoff)

21 points, median -0.10%, worst -3.38%.

```text
bin (%)     points
< -10            0
[-10, -5)        0
[-5, -2)         1  #
[-2, -1)         1  #
[-1, -0.5)       2  ##
[-0.5, 0)        8  ########
[0, 0.5)         9  #########
[0.5, 1)         0
[1, 2)           0
[2, 5)           0
[5, 10)          0
>= 10            0
```

### delay, fall, tt_025C_0v40 (signoff)

20 points, median -0.10%, worst -2.03%.

```text
bin (%)     points
< -10            0
[-10, -5)        0
[-5, -2)         1  #
[-2, -1)         3  ###
[-1, -0.5)       2  ##
[-0.5, 0)        6  ######
[0, 0.5)         8  ########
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

18 points, median -1.20%, worst -2.42%.

```text
bin (%)     points
< -10            0
[-10, -5)        0
[-5, -2)         3  ###
[-2, -1)         7  #######
[-1, -0.5)       7  #######
[-0.5, 0)        0
[0, 0.5)         1  #
[0.5, 1)         0
[1, 2)           0
[2, 5)           0
[5, 10)          0
>= 10            0
```

### transition, rise, tt_025C_0v40 (signoff)

20 points, median -0.16%, worst +1.49%.

```text
bin (%)     points
< -10            0
[-10, -5)        0
[-5, -2)         0
[-2, -1)         0
[-1, -0.5)       6  ######
[-0.5, 0)       10  ##########
[0, 0.5)         3  ###
[0.5, 1)         0
[1, 2)           1  #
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

21 points, median -0.23%, worst +1.66%.

```text
bin (%)     points
< -10            0
[-10, -5)        0
[-5, -2)         0
[-2, -1)         3  ###
[-1, -0.5)       5  #####
[-0.5, 0)        4  ####
[0, 0.5)         5  #####
[0.5, 1)         2  ##
[1, 2)           2  ##
[2, 5)           0
[5, 10)          0
>= 10            0
```

### transition, fall, tt_025C_0v40 (signoff)

20 points, median -0.29%, worst -1.11%.

```text
bin (%)     points
< -10            0
[-10, -5)        0
[-5, -2)         0
[-2, -1)         1  #
[-1, -0.5)       7  #######
[-0.5, 0)        5  #####
[0, 0.5)         6  ######
[0.5, 1)         1  #
[1, 2)           0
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

580 points, median +3.79%, worst +78.40%.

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
[-0.5, 0)       21  ####
[0, 0.5)        17  ###
[0.5, 1)        14  ###
[1, 2)           9  ##
[2, 5)          53  #########
[5, 10)         37  #######
>= 10          224  ######################################
```

### transition, fall, tt_025C_1v80 (kit)

580 points, median -1.81%, worst +25.20%.

```text
bin (%)     points  (# = 5 points)
< -10           39  ########
[-10, -5)       71  ###############
[-5, -2)       168  ##################################
[-2, -1)        44  #########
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

34 points, median -23.65%, worst -1454.31%.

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

14 points, median -9.27%, worst +66.73%.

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

813 points, median -0.51%, worst -2.49%.

```text
bin (%)     points  (# = 10 points)
< -10            0
[-10, -5)        0
[-5, -2)        18  ##
[-2, -1)       166  #################
[-1, -0.5)     230  #######################
[-0.5, 0)      370  #####################################
[0, 0.5)        29  ###
[0.5, 1)         0
[1, 2)           0
[2, 5)           0
[5, 10)          0
>= 10            0
```

### delay, rise, tt_025C_0v40 (between-point check)

637 points, median -0.49%, worst -2.37%.

```text
bin (%)     points  (# = 8 points)
< -10            0
[-10, -5)        0
[-5, -2)        17  ###
[-2, -1)       145  ###################
[-1, -0.5)     148  ###################
[-0.5, 0)      294  #####################################
[0, 0.5)        33  #####
[0.5, 1)         0
[1, 2)           0
[2, 5)           0
[5, 10)          0
>= 10            0
```

### delay, rise, tt_025C_1v80 (between-point check)

586 points, median -0.50%, worst -2.29%.

```text
bin (%)     points  (# = 7 points)
< -10            0
[-10, -5)        0
[-5, -2)         9  ##
[-2, -1)       121  ##################
[-1, -0.5)     161  #######################
[-0.5, 0)      271  #######################################
[0, 0.5)        24  ####
[0.5, 1)         0
[1, 2)           0
[2, 5)           0
[5, 10)          0
>= 10            0
```

### delay, fall, tt_025C_0v30 (between-point check)

821 points, median -0.50%, worst -2.49%.

```text
bin (%)     points  (# = 10 points)
< -10            0
[-10, -5)        0
[-5, -2)        21  ###
[-2, -1)       133  ##############
[-1, -0.5)     259  ##########################
[-0.5, 0)      393  ########################################
[0, 0.5)        15  ##
[0.5, 1)         0
[1, 2)           0
[2, 5)           0
[5, 10)          0
>= 10            0
```

### delay, fall, tt_025C_0v40 (between-point check)

693 points, median -0.58%, worst -2.48%.

```text
bin (%)     points  (# = 8 points)
< -10            0
[-10, -5)        0
[-5, -2)        38  #####
[-2, -1)       181  #######################
[-1, -0.5)     172  ######################
[-0.5, 0)      282  ####################################
[0, 0.5)        20  ###
[0.5, 1)         0
[1, 2)           0
[2, 5)           0
[5, 10)          0
>= 10            0
```

### delay, fall, tt_025C_1v80 (between-point check)

560 points, median -0.72%, worst -2.49%.

```text
bin (%)     points  (# = 6 points)
< -10            0
[-10, -5)        0
[-5, -2)        16  ###
[-2, -1)       160  ###########################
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

813 points, median +0.01%, worst +2.12%.

```text
bin (%)     points  (# = 13 points)
< -10            0
[-10, -5)        0
[-5, -2)         0
[-2, -1)         1  #
[-1, -0.5)      18  ##
[-0.5, 0)      225  ##################
[0, 0.5)       489  ######################################
[0.5, 1)        55  #####
[1, 2)          24  ##
[2, 5)           1  #
[5, 10)          0
>= 10            0
```

### transition, rise, tt_025C_0v40 (between-point check)

637 points, median +0.02%, worst +2.12%.

```text
bin (%)     points  (# = 11 points)
< -10            0
[-10, -5)        0
[-5, -2)         0
[-2, -1)         0
[-1, -0.5)       2  #
[-0.5, 0)      159  ###############
[0, 0.5)       409  ######################################
[0.5, 1)        41  ####
[1, 2)          24  ###
[2, 5)           2  #
[5, 10)          0
>= 10            0
```

### transition, rise, tt_025C_1v80 (between-point check)

586 points, median +0.04%, worst -1.68%.

```text
bin (%)     points  (# = 10 points)
< -10            0
[-10, -5)        0
[-5, -2)         0
[-2, -1)        12  ##
[-1, -0.5)      28  ###
[-0.5, 0)      125  #############
[0, 0.5)       394  ########################################
[0.5, 1)        22  ###
[1, 2)           5  #
[2, 5)           0
[5, 10)          0
>= 10            0
```

### transition, fall, tt_025C_0v30 (between-point check)

821 points, median +0.13%, worst +2.43%.

```text
bin (%)     points  (# = 11 points)
< -10            0
[-10, -5)        0
[-5, -2)         0
[-2, -1)         0
[-1, -0.5)       8  #
[-0.5, 0)      189  ##################
[0, 0.5)       401  #####################################
[0.5, 1)       132  ############
[1, 2)          81  ########
[2, 5)          10  #
[5, 10)          0
>= 10            0
```

### transition, fall, tt_025C_0v40 (between-point check)

693 points, median +0.10%, worst +2.24%.

```text
bin (%)     points  (# = 8 points)
< -10            0
[-10, -5)        0
[-5, -2)         0
[-2, -1)        11  ##
[-1, -0.5)      84  ###########
[-0.5, 0)      134  #################
[0, 0.5)       310  #######################################
[0.5, 1)        99  #############
[1, 2)          52  #######
[2, 5)           3  #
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
[-1, -0.5)      95  ################
[-0.5, 0)      227  ######################################
[0, 0.5)       173  #############################
[0.5, 1)        38  #######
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
| signoff capacitance | 30 | signoff states these in words only, with no table_ps or ngspice_ps |
| signoff energy | 18 | signoff states these in words only, with no table_ps or ngspice_ps |
| signoff hold | 6 | signoff states these in words only, with no table_ps or ngspice_ps |
| signoff leakage | 61 | signoff states these in words only, with no table_ps or ngspice_ps |
| signoff pulse | 3 | signoff states these in words only, with no table_ps or ngspice_ps |
| signoff setup | 6 | signoff states these in words only, with no table_ps or ngspice_ps |
| between-point checks of lpflow_isobufsrc_4 SLEEP_X/fall at tt_025C_0v30 | 324 | the table is left out of the library (reports/grids.md, reports/latch.md) |
| between-point checks of lpflow_inputisolatch_1 hold/fall at tt_025C_0v30 | 25 | each centre is a band of the error over the constraint's bound, decided by runs about the reading, not a number (reports/latch.md) |
| between-point checks of lpflow_inputisolatch_1 hold/fall at tt_025C_0v40 | 30 | each centre is a band of the error over the constraint's bound, decided by runs about the reading, not a number (reports/latch.md) |
| between-point checks of lpflow_inputisolatch_1 hold/fall at tt_025C_1v80 | 12 | each centre is a band of the error over the constraint's bound, decided by runs about the reading, not a number (reports/latch.md) |
| between-point checks of lpflow_inputisolatch_1 hold/rise at tt_025C_0v30 | 25 | each centre is a band of the error over the constraint's bound, decided by runs about the reading, not a number (reports/latch.md) |
| between-point checks of lpflow_inputisolatch_1 hold/rise at tt_025C_0v40 | 30 | each centre is a band of the error over the constraint's bound, decided by runs about the reading, not a number (reports/latch.md) |
| between-point checks of lpflow_inputisolatch_1 hold/rise at tt_025C_1v80 | 25 | each centre is a band of the error over the constraint's bound, decided by runs about the reading, not a number (reports/latch.md) |
| between-point checks of lpflow_inputisolatch_1 pulse/rise at tt_025C_0v30 | 6 | each centre is a band of the error over the constraint's bound, decided by runs about the reading, not a number (reports/latch.md) |
| between-point checks of lpflow_inputisolatch_1 pulse/rise at tt_025C_0v40 | 5 | each centre is a band of the error over the constraint's bound, decided by runs about the reading, not a number (reports/latch.md) |
| between-point checks of lpflow_inputisolatch_1 pulse/rise at tt_025C_1v80 | 3 | each centre is a band of the error over the constraint's bound, decided by runs about the reading, not a number (reports/latch.md) |
| between-point checks of lpflow_inputisolatch_1 setup/fall at tt_025C_0v30 | 25 | each centre is a band of the error over the constraint's bound, decided by runs about the reading, not a number (reports/latch.md) |
| between-point checks of lpflow_inputisolatch_1 setup/fall at tt_025C_0v40 | 30 | each centre is a band of the error over the constraint's bound, decided by runs about the reading, not a number (reports/latch.md) |
| between-point checks of lpflow_inputisolatch_1 setup/fall at tt_025C_1v80 | 15 | each centre is a band of the error over the constraint's bound, decided by runs about the reading, not a number (reports/latch.md) |
| between-point checks of lpflow_inputisolatch_1 setup/rise at tt_025C_0v30 | 25 | each centre is a band of the error over the constraint's bound, decided by runs about the reading, not a number (reports/latch.md) |
| between-point checks of lpflow_inputisolatch_1 setup/rise at tt_025C_0v40 | 25 | each centre is a band of the error over the constraint's bound, decided by runs about the reading, not a number (reports/latch.md) |
| between-point checks of lpflow_inputisolatch_1 setup/rise at tt_025C_1v80 | 25 | each centre is a band of the error over the constraint's bound, decided by runs about the reading, not a number (reports/latch.md) |
| second simulation | not kept | its rows are not kept; reports/second.md gives the worst of each corner and figure |

The same histograms are drawn in `build/reports/accuracy.png`, which is not committed.
