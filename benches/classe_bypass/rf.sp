* classe_bypass rf bench
* Written by python -m welgen.benches.decks from the block's cells; make decks writes it again.

Xdut rfin en vlo rfout vdd 0 classe_bypass
Rload rfout 0 50

* SUPPLIES
Vdd vdd 0 {vdd}
Vlo vlo 0 {vlo}
Ven en 0 {vlo}

* LO FROM 50 OHM, AT ITS MEAN FOR THE OPERATING POINT (signoff sim --at duty=... moves the duty)
.param duty=0.4
Vgen lo 0 pulse(0 {vlo} 0 5e-11 5e-11 {duty*2.5e-09-5e-11} 2.5e-09)
Vmean gen lo pwl(0 {duty*vlo} 1e-12 0)
Rgen gen rfin 50

* 75 PERIODS TO SETTLE, THEN 10 MEASURED, 45 APART, AND 10 MORE
.options method=gear reltol=1e-3 abstol=1e-12 vntol=1e-6
.tran 5e-12 3.5e-07 1.875e-07 5e-12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
run
linearize v(xdut.d) v(xdut.g) v(rfout) v(gen) v(rfin) i(vdd) i(vgen) i(ven) i(vlo) v(en) v(vlo) v(xdut.bias) v(xdut.pd)
wrdata wave.txt v(xdut.d) v(xdut.g) v(rfout) v(gen) v(rfin) i(vdd) i(vgen) i(ven) i(vlo) v(en) v(vlo) v(xdut.bias) v(xdut.pd)
.endc

.end
