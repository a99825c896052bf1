* classe_bypass powerdown bench
* Written by python -m welgen.benches.decks from the block's cells; make decks writes it again.

Xdut rfin en vlo rfout vdd 0 classe_bypass
Rload rfout 0 50

* SUPPLIES
Vdd vdd 0 {vdd}
Vlo vlo 0 {vlo}
Ven en 0 0

* LO FROM 50 OHM, LOW AT THE OPERATING POINT
Vgen gen 0 pulse(0 {vlo} 0 5e-11 5e-11 9.5e-10 2.5e-09)
Rgen gen rfin 50

* CHARGE COUNTERS
Fqvdd 0 qvdd Vdd 1
Cqvdd qvdd 0 1e-12
Fqvlo 0 qvlo Vlo 1
Cqvlo qvlo 0 1e-12
Fqrfin 0 qrfin Vgen 1
Cqrfin qrfin 0 1e-12
Fqen 0 qen Ven 1
Cqen qen 0 1e-12

.ic v(qvdd)=0 v(qvlo)=0 v(qrfin)=0 v(qen)=0
.options method=gear reltol=1e-5 abstol=1e-15 vntol=1e-8 klu
.tran 5e-12 1.5e-07 0 5e-12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
run
linearize v(xdut.g) v(qvdd) v(qvlo) v(qrfin) v(qen) i(vdd) i(vlo) i(vgen) i(ven) v(en) v(vlo) v(xdut.bias) v(xdut.d) v(xdut.pd)
wrdata wave.txt v(xdut.g) v(qvdd) v(qvlo) v(qrfin) v(qen) i(vdd) i(vlo) i(vgen) i(ven) v(en) v(vlo) v(xdut.bias) v(xdut.d) v(xdut.pd)
.endc

.end
