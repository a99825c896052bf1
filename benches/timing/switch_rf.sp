* classe_switch RF timing bench, 70 periods at 400 MHz

.lib cornerMOShv.lib mos_tt
.include switch.spice

* SUPPLY AND FEED
Vdd vdd 0 0.5
RL0 vdd feed 5.86             $ Q = 6 at 400 MHz
L0 feed d 14n
Cshunt d 0 5p

* SWITCH
Xswitch d g 0 classe_switch

* GATE DRIVE
Vdrive drive 0 pulse(0 1.2 0 50p 50p 0.95n 2.5n)
Rgate drive g 2

* SERIES RESONATOR AND LOAD
L1 d series 60n
C1 series out 2.64p
Rload out 0 50

* ANALYSIS
.options method=gear reltol=1e-3 abstol=1e-12 vntol=1e-6 klu
.save v(out) v(d) i(Vdd)
.tran 5p 175n 0 5p

* LAST 10 PERIODS
.meas tran pout avg par('v(out)*v(out)/50') from=150n to=175n
.meas tran idd avg i(Vdd) from=150n to=175n
.meas tran vpeak max v(d) from=150n to=175n

* SETTLING
.meas tran pout40 avg par('v(out)*v(out)/50') from=100n to=125n

.end
