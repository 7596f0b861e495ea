* preamplifier midband gain on the block alone
* The loop is closed in the deck, and an ideal 1.8 nA sink sets the 1 kb/s bias at IPRE.

* supplies and controls
vdd vdd 0 {vdd}
vrdy rdy 0 {vdd}
vcm vcm 0 0.5
iipre ipre 0 1.8n

* preamplifier with summing and gate joined
venv env 0 dc 0 ac 1m
xpre vdd 0 env vcm ipre 0 rdy vout summing summing ishel_preamp_loop

* threshold and comparator inputs on VOUT
cvout vout 0 0.2p

* operating point
* Allow 5000 direct iterations and switch off the transient fallback, so that an operating point
* that does not converge stops the run and prints no figure.
.options itl1=5000

.control
set num_threads=1
optran 1 1 1 0 10u 0
op
print v(vout) v(summing) v(xpre.tail) v(xpre.reference)
ac dec 40 0.1 1e6
let gain = db(v(vout) / v(env))
meas ac gain_db find gain at=300
print gain_db
.endc
.end
