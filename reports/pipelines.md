# Timed pipelines

Stage delays of scan_nand and scan_aoi (plan section 6.1) from OpenSTA on
paceline's Liberty against whole-path ngspice runs, with the timed-path
gate's bound of 10 % edge by edge (doc/method.rst section 10). An edge is
the data edge at the capturing register's D. Delays are in ps, from the
launching clock edge to the least capturing edge, with a clock slew of 0.1
ns in the library's index. The error is (OpenSTA - ngspice) / ngspice.

| Run | What | Libraries |
|---|---|---|
| release run of ec1cc49, tt_025C_1v80 | `paceline --full --corner tt_025C_1v80 flow` on a clean clone, 8 workers | build/full/lib/tt_025C_1v80/, written by the same run |

No pipeline is recorded yet at tt_100C_1v80, tt_n40C_1v80 or tt_125C_1v80
(pending rows release:pipeline:scan_nand and release:pipeline:scan_aoi).

## 1. hd at tt_025C_1v80

### scan_nand (release run of ec1cc49)

| Stage | Edge | OpenSTA | ngspice | Error |
|---|---|---|---|---|
| 1 | rise | 461.28 | 467.28 | -1.28 % |
| 1 | fall | 497.90 | 498.90 | -0.20 % |
| 2 | rise | 530.58 | 538.08 | -1.39 % |
| 2 | fall | 567.20 | 569.70 | -0.44 % |
| 3 | rise | 405.58 | 410.58 | -1.22 % |
| 3 | fall | 484.30 | 485.80 | -0.31 % |
| 4 | rise | 474.88 | 480.88 | -1.25 % |
| 4 | fall | 553.60 | 557.10 | -0.63 % |

Worst -1.39 % (stage 2 rise); 20 transients, 1.62 CPU minutes.

### scan_aoi (release run of ec1cc49)

| Stage | Edge | OpenSTA | ngspice | Error |
|---|---|---|---|---|
| 1 | rise | 618.37 | 608.37 | +1.64 % |
| 1 | fall | 549.60 | 553.10 | -0.63 % |
| 2 | rise | 741.77 | 727.77 | +1.92 % |
| 2 | fall | 628.60 | 635.10 | -1.02 % |
| 3 | rise | 497.79 | 504.29 | -1.29 % |
| 3 | fall | 748.00 | 732.50 | +2.12 % |
| 4 | rise | 418.79 | 423.29 | -1.06 % |
| 4 | fall | 624.70 | 617.70 | +1.13 % |

Worst +2.12 % (stage 3 fall); 20 transients, 2.15 CPU minutes.

## 2. hdll at tt_025C_1v80

### scan_nand (release run of ec1cc49)

| Stage | Edge | OpenSTA | ngspice | Error |
|---|---|---|---|---|
| 1 | rise | 498.17 | 507.17 | -1.77 % |
| 1 | fall | 539.40 | 544.90 | -1.01 % |
| 2 | rise | 572.77 | 584.77 | -2.05 % |
| 2 | fall | 614.00 | 623.00 | -1.44 % |
| 3 | rise | 437.77 | 443.27 | -1.24 % |
| 3 | fall | 525.10 | 531.10 | -1.13 % |
| 4 | rise | 512.47 | 521.97 | -1.82 % |
| 4 | fall | 599.70 | 609.20 | -1.56 % |

Worst -2.05 % (stage 2 rise); 20 transients, 1.35 CPU minutes.

### scan_aoi (release run of ec1cc49)

| Stage | Edge | OpenSTA | ngspice | Error |
|---|---|---|---|---|
| 1 | rise | 664.65 | 657.65 | +1.06 % |
| 1 | fall | 605.60 | 612.60 | -1.14 % |
| 2 | rise | 799.35 | 788.85 | +1.33 % |
| 2 | fall | 693.00 | 703.50 | -1.49 % |
| 3 | rise | 543.50 | 552.00 | -1.54 % |
| 3 | fall | 814.00 | 807.50 | +0.80 % |
| 4 | rise | 456.10 | 461.60 | -1.19 % |
| 4 | fall | 679.30 | 669.80 | +1.42 % |

Worst -1.54 % (stage 3 rise); 20 transients, 1.62 CPU minutes.

## 3. Reading

- **Worst errors.** Every stage and edge of both pipelines lies within 2.1 %
  of ngspice in both libraries, against the bound of 10 %. By pipeline the
  worst are: hd scan_nand -1.39 %, hd scan_aoi +2.12 %, hdll scan_nand
  -2.05 %, hdll scan_aoi -1.54 %.
- **Sign.** scan_nand is timed faster than ngspice on every row. scan_aoi
  is timed slower on the rising data edges of stages 1 and 2 and the
  falling edges of stages 3 and 4, in both libraries. The cause was not
  looked into.
- **Edges.** The two edges of a stage differ by up to 250 ps (hd scan_aoi
  stage 3), so a deck of one edge would have missed the worse one (design
  review D5).
- **Cost.** Each pipeline took 20 transients in one deck of two runs: 1.35
  to 2.15 CPU minutes.
