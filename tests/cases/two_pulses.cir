* Tadlo measurement tests: a short deck that tests/test_measure.py runs to make a wrdata file
* Run: ngspice -b two_pulses.cir ; a - b crosses 0 rising at 22 ps and 222 ps, i(va) = -0.7 mA while a is high.
va a 0 PULSE(0 0.7 10p 20p 20p 80p 200p)
vb b 0 PULSE(0.7 0 14p 20p 20p 80p 200p)
ra a 0 1k
rb b 0 1k
.control
set wr_singlescale
set wr_vecnames
tran 10p 300p
wrdata two_pulses.txt v(a) v(b) i(va)
.endc
.end
