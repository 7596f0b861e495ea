* ISHEL baseband top level

* preamplifier with its loop closed
.subckt ishel_preamp VDD VSS ENV VCM IPRE SPD RDY VOUT
xloop VDD VSS ENV VCM IPRE SPD RDY VOUT summing summing ishel_preamp_loop
.ends ishel_preamp

.subckt ishel_top VDD VSS ENV SPD DATA
xbias VDD VSS SPD HOLD VCM IPRE ICMP ITH IGUARD ARM RDY ishel_bias
xpre VDD VSS ENV VCM IPRE SPD RDY VOUT ishel_preamp
xth VDD VSS VOUT ITH RDY VTH ishel_threshold
xcmp VDD VSS VTH VOUT ICMP SPD RDY DATA ishel_comparator
xguard VDD VSS VOUT VCM IGUARD ARM HOLD ishel_guard

* wire loads
cw_vcm VCM VSS 3f
cw_ipre IPRE VSS 3f
cw_icmp ICMP VSS 3f
cw_ith ITH VSS 3f
cw_iguard IGUARD VSS 3f
cw_arm ARM VSS 3f
cw_hold HOLD VSS 3f
cw_rdy RDY VSS 5f
cw_vout VOUT VSS 5f
cw_vth VTH VSS 3f
.ends ishel_top
