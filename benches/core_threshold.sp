* threshold time constant on the block alone
* An ideal sink takes the 1 kb/s ITH share; VOUT steps by 5 mV once VTH has settled after RDY rises.

* supplies and bias
vdd vdd 0 {vdd}
iith ith 0 250p
vrdy rdy 0 pwl(0 0 0.5m 0 0.51m {vdd})

* VOUT held at 0.5 V, then stepped in 10 us
vvout vout 0 pwl(0 0.5 60m 0.5 60.01m 0.505)

xth vdd 0 vout ith rdy vth ishel_threshold

* operating point
* Allow 5000 direct iterations, as the chain's benches do.
.options itl1=5000

.control
set num_threads=1
* Cut ngspice's transient fallback to 10 ps, so that a failed operating point leaves the nodes where
* the stepping stopped. They then drift during the tie, and the check below withholds the figure.
optran 1 1 1 2e-13 1e-11 0
save v(vth) v(vout) v(xth.copy) v(xth.gate_vth) v(xth.gate_vout) v(xth.shift)
tran 10u 120m 0 20u

* drift before RDY rises, which a true operating point does not have
meas tran drift_vth pp v(vth) from=0 to=0.45m
meas tran drift_copy pp v(xth.copy) from=0 to=0.45m
meas tran drift_gate_vth pp v(xth.gate_vth) from=0 to=0.45m
meas tran drift_gate_vout pp v(xth.gate_vout) from=0 to=0.45m
meas tran drift_shift pp v(xth.shift) from=0 to=0.45m
let drift_mv = 1000 * (drift_vth + drift_copy + drift_gate_vth + drift_gate_vout + drift_shift)

* time to 63% of the step
meas tran vth_before find v(vth) at=60m
let target = vth_before + 0.632 * 5m
meas tran t_cross when v(vth)=target rise=1 from=60m
let tau_ms = (t_cross - 60m) * 1000
let offset_mv = (vth_before - 0.5) * 1000
if drift_mv < 1
  print tau_ms offset_mv
else
  echo "operating point: nodes drift by $&drift_mv mV before RDY rises, so it was not reached; no figure"
end
.endc
.end
