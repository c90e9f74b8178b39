# Accuracy of run ci-20261221T022401Z

Generated from `build/lib/summary.json`, `build/signoff/brinkliberty/report.json`, `build/signoff/brinkliberty/models/reference.tt_025C_1v80.csv`, `build/chain/summary.json (chain run ci-chain-20261221T024153Z), build/fanout/summary.json (fanout run ci-fanout-20261221T024554Z)`. Every error is signed, (table - reference) / |reference| in percent, so a positive error is a table entry above its reference. Signoff's rows take ngspice at the same table point as the reference, at grid points, between points and bends alike. The kit's rows take the kit's own table entry at the same index.

In every histogram the end bins are open, and a value that lies exactly on a bin edge is counted in the bin above it.

| source | class | edge | corner | points | median | worst | worst point |
|---|---|---|---|---|---|---|---|
| signoff | delay | rise | tt_025C_0v30 | 20 | -0.15% | -1.23% | lpflow_isobufsrc_4/tt_025C_0v30/delay/A-X/rise/between |
| signoff | delay | rise | tt_025C_0v40 | 20 | -0.06% | -2.15% | lpflow_isobufsrc_4/tt_025C_0v40/delay/SLEEP-X/rise/between |
| signoff | delay | rise | tt_025C_1v80 | 20 | -0.17% | -2.05% | lpflow_isobufsrc_4/tt_025C_1v80/delay/SLEEP-X/rise/between |
| signoff | delay | fall | tt_025C_0v30 | 23 | -0.15% | -3.55% | lpflow_inputisolatch_1/tt_025C_0v30/delay/SLEEP_B-Q/fall/between |
| signoff | delay | fall | tt_025C_0v40 | 20 | -0.18% | -2.15% | lpflow_inputiso1n_1/tt_025C_0v40/delay/SLEEP_B-X/fall/between |
| signoff | delay | fall | tt_025C_1v80 | 20 | -0.06% | -2.12% | lpflow_inputisolatch_1/tt_025C_1v80/delay/SLEEP_B-Q/fall/between |
| signoff | transition | rise | tt_025C_0v30 | 20 | -1.21% | -2.24% | lpflow_isobufsrc_4/tt_025C_0v30/slew/SLEEP-X/rise |
| signoff | transition | rise | tt_025C_0v40 | 20 | -0.09% | -0.96% | lpflow_inputisolatch_1/tt_025C_0v40/slew/SLEEP_B-Q/rise/between |
| signoff | transition | rise | tt_025C_1v80 | 20 | -0.25% | -0.52% | lpflow_isobufsrc_4/tt_025C_1v80/slew/SLEEP-X/rise/between |
| signoff | transition | fall | tt_025C_0v30 | 23 | -0.43% | +1.94% | lpflow_inputisolatch_1/tt_025C_0v30/slew/SLEEP_B-Q/fall/between |
| signoff | transition | fall | tt_025C_0v40 | 20 | -0.29% | +2.00% | lpflow_inputisolatch_1/tt_025C_0v40/slew/SLEEP_B-Q/fall/between |
| signoff | transition | fall | tt_025C_1v80 | 20 | -0.24% | -1.43% | lpflow_inputisolatch_1/tt_025C_1v80/slew/SLEEP_B-Q/fall/between |
| kit | delay | rise | tt_025C_1v80 | 556 | +1.72% | +21.14% | lpflow_inputiso1n_1/SLEEP_B-X/cell_rise at 5 0 |
| kit | delay | fall | tt_025C_1v80 | 658 | +4.03% | +78.41% | lpflow_isobufsrc_4/SLEEP-X/cell_fall at 12 0 |
| kit | transition | rise | tt_025C_1v80 | 556 | +3.67% | +21.30% | lpflow_inputiso1n_1/SLEEP_B-X/rise_transition at 3 0 |
| kit | transition | fall | tt_025C_1v80 | 658 | -1.82% | +25.20% | lpflow_isobufsrc_4/A-X/fall_transition at 3 0 |
| kit | constraint | rise | tt_025C_1v80 | 34 | -23.76% | -1467.47% | lpflow_inputisolatch_1/SLEEP_B-D/rise_constraint at 2 3 |
| kit | constraint | fall | tt_025C_1v80 | 14 | -9.25% | +65.06% | lpflow_inputisolatch_1/SLEEP_B-D/fall_constraint at 3 1 |
| between-point check | delay | rise | tt_025C_0v30 | 220 | -0.45% | -1.69% | lpflow_isobufsrc_4/tt_025C_0v30/delay/A_X/rise/centre |
| between-point check | delay | fall | tt_025C_0v30 | 580 | -0.52% | -2.20% | lpflow_isobufsrc_4/tt_025C_0v30/delay/SLEEP_X/fall/centre |
| between-point check | delay | fall | tt_025C_0v40 | 350 | -0.31% | -1.87% | lpflow_inputiso1n_1/tt_025C_0v40/delay/A_X/fall/centre |
| between-point check | delay | fall | tt_025C_1v80 | 154 | -0.72% | -2.10% | lpflow_clkinvkapwr_8/tt_025C_1v80/delay/A_Y/fall/centre |
| between-point check | transition | rise | tt_025C_0v30 | 220 | +0.01% | +1.46% | lpflow_isobufsrc_4/tt_025C_0v30/transition/SLEEP_X/rise/centre |
| between-point check | transition | fall | tt_025C_0v30 | 580 | +0.16% | +2.14% | lpflow_isobufsrc_4/tt_025C_0v30/transition/SLEEP_X/fall/centre |
| between-point check | transition | fall | tt_025C_0v40 | 350 | +0.28% | +2.46% | lpflow_inputiso1n_1/tt_025C_0v40/transition/A_X/fall/centre |
| between-point check | transition | fall | tt_025C_1v80 | 154 | -0.27% | +1.44% | lpflow_clkinvkapwr_8/tt_025C_1v80/transition/A_Y/fall/centre |
| chain, timed path view | stage | rise | tt_025C_0v30 | 5 | -4.97% | -14.81% | stage 2 |
| chain, timed path view | stage | rise | tt_025C_0v40 | 5 | -4.96% | -12.78% | stage 2 |
| chain, timed path view | stage | rise | tt_025C_1v80 | 5 | -4.55% | -8.59% | stage 2 |
| chain, timed path view | stage | fall | tt_025C_0v30 | 5 | -0.58% | -5.88% | stage 2 |
| chain, timed path view | stage | fall | tt_025C_0v40 | 5 | -0.36% | -6.06% | stage 2 |
| chain, timed path view | stage | fall | tt_025C_1v80 | 5 | +3.01% | -7.16% | stage 2 |
| chain, traversal view | stage | rise | tt_025C_0v30 | 5 | -3.73% | -13.83% | stage 2 |
| chain, traversal view | stage | rise | tt_025C_0v40 | 5 | -3.24% | -12.15% | stage 2 |
| chain, traversal view | stage | rise | tt_025C_1v80 | 5 | -3.79% | -8.35% | stage 2 |
| chain, traversal view | stage | fall | tt_025C_0v30 | 5 | -0.57% | -5.96% | stage 2 |
| chain, traversal view | stage | fall | tt_025C_0v40 | 5 | -0.35% | -6.12% | stage 2 |
| chain, traversal view | stage | fall | tt_025C_1v80 | 5 | +3.33% | -6.88% | stage 2 |
| fanout, stage delay | stage | rise | tt_025C_0v30 | 16 | +0.03% | -12.34% | stage 2 |
| fanout, stage delay | stage | rise | tt_025C_0v40 | 16 | +0.06% | -18.87% | stage 2 |
| fanout, stage delay | stage | rise | tt_025C_1v80 | 16 | +2.20% | -9.20% | stage 1 |
| fanout, stage delay | stage | fall | tt_025C_0v30 | 16 | -0.05% | -9.68% | stage 2 |
| fanout, stage delay | stage | fall | tt_025C_0v40 | 16 | -0.00% | -13.87% | stage 2 |
| fanout, stage delay | stage | fall | tt_025C_1v80 | 16 | +0.78% | -14.86% | stage 2 |
| fanout, stage slew | stage | rise | tt_025C_0v30 | 16 | -0.24% | -40.26% | stage 1 |
| fanout, stage slew | stage | rise | tt_025C_0v40 | 16 | -0.09% | -44.54% | stage 2 |
| fanout, stage slew | stage | rise | tt_025C_1v80 | 16 | -0.27% | -35.81% | stage 2 |
| fanout, stage slew | stage | fall | tt_025C_0v30 | 16 | -0.39% | -48.16% | stage 1 |
| fanout, stage slew | stage | fall | tt_025C_0v40 | 16 | -0.15% | -34.22% | stage 2 |
| fanout, stage slew | stage | fall | tt_025C_1v80 | 16 | -0.41% | -27.39% | stage 2 |
| fanout, two-stage path | stage | rise | tt_025C_0v30 | 8 | -0.60% | -5.58% | stage path |
| fanout, two-stage path | stage | rise | tt_025C_0v40 | 8 | +0.39% | -7.29% | stage path |
| fanout, two-stage path | stage | rise | tt_025C_1v80 | 8 | +1.70% | -8.23% | stage path |
| fanout, two-stage path | stage | fall | tt_025C_0v30 | 8 | -0.96% | -3.31% | stage path |
| fanout, two-stage path | stage | fall | tt_025C_0v40 | 8 | +0.09% | +5.91% | stage path |
| fanout, two-stage path | stage | fall | tt_025C_1v80 | 8 | +0.70% | +3.32% | stage path |
| unseen point of a fit | delay | rise | tt_025C_0v30 | 138 | -0.00% | -0.44% | lpflow_inputiso0p_1/tt_025C_0v30/delay/A_X/rise/unseen |
| unseen point of a fit | delay | rise | tt_025C_0v40 | 136 | +0.00% | -0.23% | lpflow_inputiso0p_1/tt_025C_0v40/delay/A_X/rise/unseen |
| unseen point of a fit | delay | rise | tt_025C_1v80 | 194 | -0.01% | -1.01% | lpflow_inputiso1n_1/tt_025C_1v80/delay/A_X/rise/unseen |
| unseen point of a fit | delay | fall | tt_025C_0v30 | 239 | -0.00% | -0.85% | lpflow_clkinvkapwr_8/tt_025C_0v30/delay/A_Y/fall/unseen |
| unseen point of a fit | delay | fall | tt_025C_0v40 | 267 | +0.00% | +0.21% | lpflow_clkinvkapwr_8/tt_025C_0v40/delay/A_Y/fall/unseen |
| unseen point of a fit | delay | fall | tt_025C_1v80 | 186 | -0.01% | -0.28% | lpflow_isobufsrc_4/tt_025C_1v80/delay/SLEEP_X/fall/unseen |
| unseen point of a fit | transition | rise | tt_025C_0v30 | 138 | -0.00% | -0.76% | lpflow_inputisolatch_1/tt_025C_0v30/transition/D_Q/rise/unseen |
| unseen point of a fit | transition | rise | tt_025C_0v40 | 136 | -0.00% | +1.05% | lpflow_inputiso0p_1/tt_025C_0v40/transition/A_X/rise/unseen |
| unseen point of a fit | transition | rise | tt_025C_1v80 | 194 | +0.00% | +0.43% | lpflow_inputiso1n_1/tt_025C_1v80/transition/A_X/rise/unseen |
| unseen point of a fit | transition | fall | tt_025C_0v30 | 239 | -0.00% | -1.60% | lpflow_clkinvkapwr_8/tt_025C_0v30/transition/A_Y/fall/unseen |
| unseen point of a fit | transition | fall | tt_025C_0v40 | 267 | +0.00% | -2.74% | lpflow_clkinvkapwr_8/tt_025C_0v40/transition/A_Y/fall/unseen |
| unseen point of a fit | transition | fall | tt_025C_1v80 | 186 | +0.00% | +0.32% | lpflow_isobufsrc_4/tt_025C_1v80/transition/SLEEP_X/fall/unseen |

## Histograms

### delay, rise, tt_025C_0v30 (signoff)

20 points, median -0.15%, worst -1.23%.

```text
bin (%)     points
< -10            0
[-10, -5)        0
[-5, -2)         0
[-2, -1)         2  ##
[-1, -0.5)       2  ##
[-0.5, 0)       10  ##########
[0, 0.5)         6  ######
[0.5, 1)         0
[1, 2)           0
[2, 5)           0
[5, 10)          0
>= 10            0
```

### delay, rise, tt_025C_0v40 (signoff)

20 points, median -0.06%, worst -2.15%.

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

20 points, median -0.17%, worst -2.05%.

```text
bin (%)     points
< -10            0
[-10, -5)        0
[-5, -2)         1  #
[-2, -1)         1  #
[-1, -0.5)       3  ###
[-0.5, 0)       12  ############
[0, 0.5)         3  ###
[0.5, 1)         0
[1, 2)           0
[2, 5)           0
[5, 10)          0
>= 10            0
```

### delay, fall, tt_025C_0v30 (signoff)

23 points, median -0.15%, worst -3.55%.

```text
bin (%)     points
< -10            0
[-10, -5)        0
[-5, -2)         1  #
[-2, -1)         0
[-1, -0.5)       2  ##
[-0.5, 0)       11  ###########
[0, 0.5)         9  #########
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
[-2, -1)         6  ######
[-1, -0.5)       1  #
[-0.5, 0)        7  #######
[0, 0.5)         5  #####
[0.5, 1)         0
[1, 2)           0
[2, 5)           0
[5, 10)          0
>= 10            0
```

### transition, rise, tt_025C_0v30 (signoff)

20 points, median -1.21%, worst -2.24%.

```text
bin (%)     points
< -10            0
[-10, -5)        0
[-5, -2)         4  ####
[-2, -1)        11  ###########
[-1, -0.5)       5  #####
[-0.5, 0)        0
[0, 0.5)         0
[0.5, 1)         0
[1, 2)           0
[2, 5)           0
[5, 10)          0
>= 10            0
```

### transition, rise, tt_025C_0v40 (signoff)

20 points, median -0.09%, worst -0.96%.

```text
bin (%)     points
< -10            0
[-10, -5)        0
[-5, -2)         0
[-2, -1)         0
[-1, -0.5)       4  ####
[-0.5, 0)       10  ##########
[0, 0.5)         4  ####
[0.5, 1)         2  ##
[1, 2)           0
[2, 5)           0
[5, 10)          0
>= 10            0
```

### transition, rise, tt_025C_1v80 (signoff)

20 points, median -0.25%, worst -0.52%.

```text
bin (%)     points
< -10            0
[-10, -5)        0
[-5, -2)         0
[-2, -1)         0
[-1, -0.5)       1  #
[-0.5, 0)       17  #################
[0, 0.5)         2  ##
[0.5, 1)         0
[1, 2)           0
[2, 5)           0
[5, 10)          0
>= 10            0
```

### transition, fall, tt_025C_0v30 (signoff)

23 points, median -0.43%, worst +1.94%.

```text
bin (%)     points
< -10            0
[-10, -5)        0
[-5, -2)         0
[-2, -1)         4  ####
[-1, -0.5)       6  ######
[-0.5, 0)        3  ###
[0, 0.5)         7  #######
[0.5, 1)         2  ##
[1, 2)           1  #
[2, 5)           0
[5, 10)          0
>= 10            0
```

### transition, fall, tt_025C_0v40 (signoff)

20 points, median -0.29%, worst +2.00%.

```text
bin (%)     points
< -10            0
[-10, -5)        0
[-5, -2)         0
[-2, -1)         1  #
[-1, -0.5)       4  ####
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
[-1, -0.5)       4  ####
[-0.5, 0)       12  ############
[0, 0.5)         2  ##
[0.5, 1)         0
[1, 2)           0
[2, 5)           0
[5, 10)          0
>= 10            0
```

### delay, rise, tt_025C_1v80 (kit)

556 points, median +1.72%, worst +21.14%.

```text
bin (%)     points  (# = 4 points)
< -10            5  ##
[-10, -5)       68  #################
[-5, -2)        66  #################
[-2, -1)        35  #########
[-1, -0.5)      18  #####
[-0.5, 0)       18  #####
[0, 0.5)        24  ######
[0.5, 1)        22  ######
[1, 2)          32  ########
[2, 5)          61  ################
[5, 10)         66  #################
>= 10          141  ####################################
```

### delay, fall, tt_025C_1v80 (kit)

658 points, median +4.03%, worst +78.41%.

```text
bin (%)     points  (# = 5 points)
< -10           12  ###
[-10, -5)       33  #######
[-5, -2)        84  #################
[-2, -1)        28  ######
[-1, -0.5)      15  ###
[-0.5, 0)       23  #####
[0, 0.5)        21  #####
[0.5, 1)        10  ##
[1, 2)          27  ######
[2, 5)         111  #######################
[5, 10)        170  ##################################
>= 10          124  #########################
```

### transition, rise, tt_025C_1v80 (kit)

556 points, median +3.67%, worst +21.30%.

```text
bin (%)     points  (# = 6 points)
< -10           26  #####
[-10, -5)       60  ##########
[-5, -2)        47  ########
[-2, -1)        22  ####
[-1, -0.5)      32  ######
[-0.5, 0)       23  ####
[0, 0.5)        15  ###
[0.5, 1)        14  ###
[1, 2)          10  ##
[2, 5)          52  #########
[5, 10)         38  #######
>= 10          217  #####################################
```

### transition, fall, tt_025C_1v80 (kit)

658 points, median -1.82%, worst +25.20%.

```text
bin (%)     points  (# = 5 points)
< -10           39  ########
[-10, -5)       92  ###################
[-5, -2)       188  ######################################
[-2, -1)        50  ##########
[-1, -0.5)      28  ######
[-0.5, 0)       17  ####
[0, 0.5)        24  #####
[0.5, 1)        14  ###
[1, 2)          17  ####
[2, 5)          84  #################
[5, 10)         73  ###############
>= 10           32  #######
```

### constraint, rise, tt_025C_1v80 (kit)

34 points, median -23.76%, worst -1467.47%.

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

220 points, median -0.45%, worst -1.69%.

```text
bin (%)     points  (# = 3 points)
< -10            0
[-10, -5)        0
[-5, -2)         0
[-2, -1)        34  ############
[-1, -0.5)      66  ######################
[-0.5, 0)      107  ####################################
[0, 0.5)        13  #####
[0.5, 1)         0
[1, 2)           0
[2, 5)           0
[5, 10)          0
>= 10            0
```

### delay, fall, tt_025C_0v30 (between-point check)

580 points, median -0.52%, worst -2.20%.

```text
bin (%)     points  (# = 7 points)
< -10            0
[-10, -5)        0
[-5, -2)         1  #
[-2, -1)       122  ##################
[-1, -0.5)     178  ##########################
[-0.5, 0)      278  ########################################
[0, 0.5)         1  #
[0.5, 1)         0
[1, 2)           0
[2, 5)           0
[5, 10)          0
>= 10            0
```

### delay, fall, tt_025C_0v40 (between-point check)

350 points, median -0.31%, worst -1.87%.

```text
bin (%)     points  (# = 6 points)
< -10            0
[-10, -5)        0
[-5, -2)         0
[-2, -1)        39  #######
[-1, -0.5)      69  ############
[-0.5, 0)      239  ########################################
[0, 0.5)         3  #
[0.5, 1)         0
[1, 2)           0
[2, 5)           0
[5, 10)          0
>= 10            0
```

### delay, fall, tt_025C_1v80 (between-point check)

154 points, median -0.72%, worst -2.10%.

```text
bin (%)     points  (# = 2 points)
< -10            0
[-10, -5)        0
[-5, -2)         1  #
[-2, -1)        42  #####################
[-1, -0.5)      67  ##################################
[-0.5, 0)       39  ####################
[0, 0.5)         5  ###
[0.5, 1)         0
[1, 2)           0
[2, 5)           0
[5, 10)          0
>= 10            0
```

### transition, rise, tt_025C_0v30 (between-point check)

220 points, median +0.01%, worst +1.46%.

```text
bin (%)     points  (# = 4 points)
< -10            0
[-10, -5)        0
[-5, -2)         0
[-2, -1)         0
[-1, -0.5)       1  #
[-0.5, 0)       63  ################
[0, 0.5)       143  ####################################
[0.5, 1)         8  ##
[1, 2)           5  ##
[2, 5)           0
[5, 10)          0
>= 10            0
```

### transition, fall, tt_025C_0v30 (between-point check)

580 points, median +0.16%, worst +2.14%.

```text
bin (%)     points  (# = 6 points)
< -10            0
[-10, -5)        0
[-5, -2)         0
[-2, -1)         4  #
[-1, -0.5)       8  ##
[-0.5, 0)      173  #############################
[0, 0.5)       208  ###################################
[0.5, 1)       110  ###################
[1, 2)          73  #############
[2, 5)           4  #
[5, 10)          0
>= 10            0
```

### transition, fall, tt_025C_0v40 (between-point check)

350 points, median +0.28%, worst +2.46%.

```text
bin (%)     points  (# = 4 points)
< -10            0
[-10, -5)        0
[-5, -2)         0
[-2, -1)         3  #
[-1, -0.5)      14  ####
[-0.5, 0)       47  ############
[0, 0.5)       158  ########################################
[0.5, 1)        66  #################
[1, 2)          57  ###############
[2, 5)           5  ##
[5, 10)          0
>= 10            0
```

### transition, fall, tt_025C_1v80 (between-point check)

154 points, median -0.27%, worst +1.44%.

```text
bin (%)     points  (# = 2 points)
< -10            0
[-10, -5)        0
[-5, -2)         0
[-2, -1)         3  ##
[-1, -0.5)      36  ##################
[-0.5, 0)       62  ###############################
[0, 0.5)        38  ###################
[0.5, 1)        10  #####
[1, 2)           5  ###
[2, 5)           0
[5, 10)          0
>= 10            0
```

### stage, rise, tt_025C_0v30 (chain, timed path view)

5 points, median -4.97%, worst -14.81%.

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

5 points, median -4.96%, worst -12.78%.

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

5 points, median -0.35%, worst -6.12%.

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

16 points, median +0.03%, worst -12.34%.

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

16 points, median +0.06%, worst -18.87%.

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

16 points, median -0.00%, worst -13.87%.

```text
bin (%)     points
< -10            1  #
[-10, -5)        1  #
[-5, -2)         0
[-2, -1)         0
[-1, -0.5)       1  #
[-0.5, 0)        6  ######
[0, 0.5)         3  ###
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

16 points, median -0.24%, worst -40.26%.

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

16 points, median -0.09%, worst -44.54%.

```text
bin (%)     points
< -10            2  ##
[-10, -5)        0
[-5, -2)         1  #
[-2, -1)         2  ##
[-1, -0.5)       2  ##
[-0.5, 0)        2  ##
[0, 0.5)         5  #####
[0.5, 1)         1  #
[1, 2)           1  #
[2, 5)           0
[5, 10)          0
>= 10            0
```

### stage, rise, tt_025C_1v80 (fanout, stage slew)

16 points, median -0.27%, worst -35.81%.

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

16 points, median -0.39%, worst -48.16%.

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

16 points, median -0.15%, worst -34.22%.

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

16 points, median -0.41%, worst -27.39%.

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

8 points, median -0.60%, worst -5.58%.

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

8 points, median +0.39%, worst -7.29%.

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

8 points, median +1.70%, worst -8.23%.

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

8 points, median -0.96%, worst -3.31%.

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

8 points, median +0.09%, worst +5.91%.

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
[-1, -0.5)       0
[-0.5, 0)        1  #
[0, 0.5)         2  ##
[0.5, 1)         2  ##
[1, 2)           1  #
[2, 5)           2  ##
[5, 10)          0
>= 10            0
```

### delay, rise, tt_025C_0v30 (unseen point of a fit)

138 points, median -0.00%, worst -0.44%.

```text
bin (%)     points  (# = 2 points)
< -10            0
[-10, -5)        0
[-5, -2)         0
[-2, -1)         0
[-1, -0.5)       0
[-0.5, 0)       70  ###################################
[0, 0.5)        68  ##################################
[0.5, 1)         0
[1, 2)           0
[2, 5)           0
[5, 10)          0
>= 10            0
```

### delay, rise, tt_025C_0v40 (unseen point of a fit)

136 points, median +0.00%, worst -0.23%.

```text
bin (%)     points  (# = 2 points)
< -10            0
[-10, -5)        0
[-5, -2)         0
[-2, -1)         0
[-1, -0.5)       0
[-0.5, 0)       60  ##############################
[0, 0.5)        76  ######################################
[0.5, 1)         0
[1, 2)           0
[2, 5)           0
[5, 10)          0
>= 10            0
```

### delay, rise, tt_025C_1v80 (unseen point of a fit)

194 points, median -0.01%, worst -1.01%.

```text
bin (%)     points  (# = 3 points)
< -10            0
[-10, -5)        0
[-5, -2)         0
[-2, -1)         1  #
[-1, -0.5)       7  ###
[-0.5, 0)      100  ##################################
[0, 0.5)        86  #############################
[0.5, 1)         0
[1, 2)           0
[2, 5)           0
[5, 10)          0
>= 10            0
```

### delay, fall, tt_025C_0v30 (unseen point of a fit)

239 points, median -0.00%, worst -0.85%.

```text
bin (%)     points  (# = 3 points)
< -10            0
[-10, -5)        0
[-5, -2)         0
[-2, -1)         0
[-1, -0.5)       3  #
[-0.5, 0)      120  ########################################
[0, 0.5)       114  ######################################
[0.5, 1)         2  #
[1, 2)           0
[2, 5)           0
[5, 10)          0
>= 10            0
```

### delay, fall, tt_025C_0v40 (unseen point of a fit)

267 points, median +0.00%, worst +0.21%.

```text
bin (%)     points  (# = 4 points)
< -10            0
[-10, -5)        0
[-5, -2)         0
[-2, -1)         0
[-1, -0.5)       0
[-0.5, 0)      130  #################################
[0, 0.5)       137  ###################################
[0.5, 1)         0
[1, 2)           0
[2, 5)           0
[5, 10)          0
>= 10            0
```

### delay, fall, tt_025C_1v80 (unseen point of a fit)

186 points, median -0.01%, worst -0.28%.

```text
bin (%)     points  (# = 3 points)
< -10            0
[-10, -5)        0
[-5, -2)         0
[-2, -1)         0
[-1, -0.5)       0
[-0.5, 0)      107  ####################################
[0, 0.5)        79  ###########################
[0.5, 1)         0
[1, 2)           0
[2, 5)           0
[5, 10)          0
>= 10            0
```

### transition, rise, tt_025C_0v30 (unseen point of a fit)

138 points, median -0.00%, worst -0.76%.

```text
bin (%)     points  (# = 2 points)
< -10            0
[-10, -5)        0
[-5, -2)         0
[-2, -1)         0
[-1, -0.5)       5  ###
[-0.5, 0)       70  ###################################
[0, 0.5)        63  ################################
[0.5, 1)         0
[1, 2)           0
[2, 5)           0
[5, 10)          0
>= 10            0
```

### transition, rise, tt_025C_0v40 (unseen point of a fit)

136 points, median -0.00%, worst +1.05%.

```text
bin (%)     points  (# = 2 points)
< -10            0
[-10, -5)        0
[-5, -2)         0
[-2, -1)         2  #
[-1, -0.5)       7  ####
[-0.5, 0)       61  ###############################
[0, 0.5)        59  ##############################
[0.5, 1)         6  ###
[1, 2)           1  #
[2, 5)           0
[5, 10)          0
>= 10            0
```

### transition, rise, tt_025C_1v80 (unseen point of a fit)

194 points, median +0.00%, worst +0.43%.

```text
bin (%)     points  (# = 3 points)
< -10            0
[-10, -5)        0
[-5, -2)         0
[-2, -1)         0
[-1, -0.5)       0
[-0.5, 0)       91  ###############################
[0, 0.5)       103  ###################################
[0.5, 1)         0
[1, 2)           0
[2, 5)           0
[5, 10)          0
>= 10            0
```

### transition, fall, tt_025C_0v30 (unseen point of a fit)

239 points, median -0.00%, worst -1.60%.

```text
bin (%)     points  (# = 3 points)
< -10            0
[-10, -5)        0
[-5, -2)         0
[-2, -1)         9  ###
[-1, -0.5)      10  ####
[-0.5, 0)      107  ####################################
[0, 0.5)       104  ###################################
[0.5, 1)         7  ###
[1, 2)           2  #
[2, 5)           0
[5, 10)          0
>= 10            0
```

### transition, fall, tt_025C_0v40 (unseen point of a fit)

267 points, median +0.00%, worst -2.74%.

```text
bin (%)     points  (# = 3 points)
< -10            0
[-10, -5)        0
[-5, -2)         7  ###
[-2, -1)         7  ###
[-1, -0.5)      15  #####
[-0.5, 0)      104  ###################################
[0, 0.5)       109  #####################################
[0.5, 1)        13  #####
[1, 2)          12  ####
[2, 5)           0
[5, 10)          0
>= 10            0
```

### transition, fall, tt_025C_1v80 (unseen point of a fit)

186 points, median +0.00%, worst +0.32%.

```text
bin (%)     points  (# = 3 points)
< -10            0
[-10, -5)        0
[-5, -2)         0
[-2, -1)         0
[-1, -0.5)       0
[-0.5, 0)       91  ###############################
[0, 0.5)        95  ################################
[0.5, 1)         0
[1, 2)           0
[2, 5)           0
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
| between-point checks of the 46 filled tables | 3656 | their centres were read from the fit, not run (reports/fit.md); signoff's arcs check runs its own between points |
| second simulation | not kept | its rows are not kept; reports/second.md gives the worst of each corner and figure |

The same histograms are drawn in `build/reports/accuracy.png`, which is not committed.
