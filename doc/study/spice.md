<!-- Printed by PYTHONPATH=. $PYTHON_EXE -m welgen.classe.spice (run S4 of doc/study/classe.md) on 2026-12-24 with ngspice-45. Not edited by hand. -->

# Solver against ngspice

## classe_base at 400 MHz, D = 0.4
| Figure | Solver | ngspice | Difference | Limit | Within |
|---|---|---|---|---|---|
| drain waveform (of peak) | 1.38272 | 1.38272 | 5.58e-05 | 0.005 | yes |
| drain peak (V) | 1.38272 | 1.38272 | 2.23e-06 | 0.005 | yes |
| peak time (periods) | 0.608966 | 0.608969 | 3.11e-06 | 0.002 | yes |
| pout fundamental (W) | 0.000816127 | 0.000816138 | 1.36e-05 | 0.005 | yes |
| pdc (W) | 0.00212864 | 0.00212861 | 1.38e-05 | 0.005 | yes |
| loss l0#r (W) | 0.00077999 | 0.000779983 | 8.58e-06 | 0.005 | yes |
| loss c0#r (W) | 4.70213e-05 | 4.70284e-05 | 1.50e-04 | 0.005 | yes |
| loss sw (W) | 0.000104849 | 0.000104861 | 1.11e-04 | 0.005 | yes |
| loss c1#r (W) | 3.65892e-05 | 3.65926e-05 | 9.10e-05 | 0.005 | yes |
| loss c2#r (W) | 3.5986e-05 | 3.59901e-05 | 1.13e-04 | 0.005 | yes |
| loss l1#r (W) | 0.000276579 | 0.000276583 | 1.34e-05 | 0.005 | yes |
| loss c3#r (W) | 1.22532e-05 | 1.22534e-05 | 1.61e-05 | 0.005 | yes |
| loss rload (W) | 0.000835375 | 0.000835384 | 1.12e-05 | 0.005 | yes |

ngspice power balance, pdc less every loss: -6.214e-08 W

## Peak gain at the reference points (QL = 100, Vcc = 2 V, RL = 22 ohm, 10.24 MHz)
Each Diff is taken against the ngspice gain, and only the fit's carries a sign.

| q | D | ngspice | Solver | Diff | Nominal | Diff | Sim. (QL=100) | Diff | 1.8208/(1-D) | Diff |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.8 | 0.5 | 3.59926 | 3.59927 | 2.27e-06 | 3.58638 | 3.58e-03 | 3.60 | 2.06e-04 | 3.64160 | +1.18e-02 |
| 1.412 | 0.5 | 3.65418 | 3.65379 | 1.06e-04 | 3.64674 | 2.04e-03 | 3.66 | 1.59e-03 | 3.64160 | -3.44e-03 |
| 1.65 | 0.5 | 3.69895 | 3.69887 | 2.16e-05 | 3.68594 | 3.52e-03 | 3.70 | 2.84e-04 | 3.64160 | -1.55e-02 |
| 1.3 | 0.4 | 3.07135 | 3.07112 | 7.47e-05 | 3.06849 | 9.31e-04 |  |  | 3.03467 | -1.19e-02 |

### Every figure at q = 0.8, D = 0.5
| Figure | Solver | ngspice | Difference | Limit | Within |
|---|---|---|---|---|---|
| drain waveform (of peak) | 7.19854 | 7.19852 | 1.03e-03 | 0.005 | yes |
| drain peak (V) | 7.19854 | 7.19852 | 2.27e-06 | 0.005 | yes |
| peak time (periods) | 0.682918 | 0.682927 | 8.45e-06 | 0.002 | yes |
| pout fundamental (W) | 0.137179 | 0.13714 | 2.90e-04 | 0.005 | yes |
| pdc (W) | 0.137194 | 0.137161 | 2.36e-04 | 0.005 | yes |
| loss sw (W) | 1.10926e-05 | 1.10998e-05 | 6.48e-04 | 0.005 | yes |
| loss rload (W) | 0.137182 | 0.137143 | 2.90e-04 | 0.005 | yes |

### Every figure at q = 1.412, D = 0.5
| Figure | Solver | ngspice | Difference | Limit | Within |
|---|---|---|---|---|---|
| drain waveform (of peak) | 7.30758 | 7.30835 | 4.44e-04 | 0.005 | yes |
| drain peak (V) | 7.30758 | 7.30835 | 1.06e-04 | 0.005 | yes |
| peak time (periods) | 0.690558 | 0.690549 | 8.67e-06 | 0.002 | yes |
| pout fundamental (W) | 0.248246 | 0.248272 | 1.03e-04 | 0.005 | yes |
| pdc (W) | 0.248285 | 0.248313 | 1.14e-04 | 0.005 | yes |
| loss sw (W) | 3.54795e-05 | 3.55262e-05 | 1.32e-03 | 0.005 | yes |
| loss rload (W) | 0.24825 | 0.248275 | 1.03e-04 | 0.005 | yes |

### Every figure at q = 1.65, D = 0.5
| Figure | Solver | ngspice | Difference | Limit | Within |
|---|---|---|---|---|---|
| drain waveform (of peak) | 7.39774 | 7.3979 | 1.23e-03 | 0.005 | yes |
| drain peak (V) | 7.39774 | 7.3979 | 2.16e-05 | 0.005 | yes |
| peak time (periods) | 0.695745 | 0.695737 | 8.42e-06 | 0.002 | yes |
| pout fundamental (W) | 0.140783 | 0.140811 | 1.94e-04 | 0.005 | yes |
| pdc (W) | 0.140798 | 0.140834 | 2.56e-04 | 0.005 | yes |
| loss sw (W) | 1.14376e-05 | 1.14343e-05 | 2.94e-04 | 0.005 | yes |
| loss rload (W) | 0.140787 | 0.140814 | 1.94e-04 | 0.005 | yes |

### Every figure at q = 1.3, D = 0.4
| Figure | Solver | ngspice | Difference | Limit | Within |
|---|---|---|---|---|---|
| drain waveform (of peak) | 6.14225 | 6.14271 | 1.02e-04 | 0.005 | yes |
| drain peak (V) | 6.14225 | 6.14271 | 7.48e-05 | 0.005 | yes |
| peak time (periods) | 0.632724 | 0.632711 | 1.27e-05 | 0.002 | yes |
| pout fundamental (W) | 0.19815 | 0.198191 | 2.09e-04 | 0.005 | yes |
| pdc (W) | 0.19818 | 0.198224 | 2.18e-04 | 0.005 | yes |
| loss sw (W) | 2.94672e-05 | 2.94817e-05 | 4.92e-04 | 0.005 | yes |
| loss rload (W) | 0.198151 | 0.198192 | 2.09e-04 | 0.005 | yes |

## ngspice runs
| Run | Settings | Samples kept | Largest settling change | Wall (s) | CPU (s) | Folder |
|---|---|---|---|---|---|---|
| classe_base | 40 periods, at most T/800 a step, method=trap, reltol=1e-06, settled over 10 periods to 0.0001 | 9937 | loss sw 3.9e-07 | 0.17 | 0.17 | build/study/classe_base-002 |
| reference-q0p8-d0p5 | 360 periods, at most T/1600 a step, method=trap, reltol=1e-06, settled over 30 periods to 0.0001 | 59271 | drain 3.4e-06 | 2.74 | 2.74 | build/study/reference-q0p8-d0p5-002 |
| reference-q1p412-d0p5 | 360 periods, at most T/1600 a step, method=trap, reltol=1e-06, settled over 30 periods to 0.0001 | 57913 | pout 1.9e-05 | 2.45 | 2.45 | build/study/reference-q1p412-d0p5-002 |
| reference-q1p65-d0p5 | 360 periods, at most T/1600 a step, method=trap, reltol=1e-06, settled over 30 periods to 0.0001 | 59248 | drain 3.1e-06 | 3.10 | 3.10 | build/study/reference-q1p65-d0p5-002 |
| reference-q1p3-d0p4 | 360 periods, at most T/1600 a step, method=trap, reltol=1e-06, settled over 30 periods to 0.0001 | 56589 | drain 1.6e-06 | 2.63 | 2.62 | build/study/reference-q1p3-d0p4-002 |

Total ngspice CPU time 11.1 s
