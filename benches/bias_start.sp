bias_start: constant-gm bias start-up from PD release and from a supply ramp
* ==============================================================================
* bias_start.sp : bias start-up from PD release and supply ramp
* ==============================================================================

* ---- Case A: PD release at 1 us ------------------------------------------------
vsa  sa   0 {vdd}
rsa  sa   vda 1
vla  vla  0 {vdd}
vpd  pdin 0 pwl(0 0 1u 0 1.0001u {vdd})
xpd  pda  pdin vla 0 sg13g2_inv_1
xa   vda  0 pda vbpa vbna bias
cwa1 vbpa 0 200f
cwa2 vbna 0 200f

* 59 unit loads on each output plus one sensed unit at |VDS| = 0.5 V
vpla dpla 0 {vdd/2}
xpla dpla vbpa vla vla sg13_lv_pmos w=8u l=0.5u m=59
vnla dnla 0 {vdd/2}
xnla dnla vbna 0 0 sg13_lv_nmos w=2u l=0.5u m=59
vspa dspa 0 {vdd-0.5}
xspa dspa vbpa vla vla sg13_lv_pmos w=8u l=0.5u
vsna dsna 0 0.5
xsna dsna vbna 0 0 sg13_lv_nmos w=2u l=0.5u

* ---- Case B: 10 us supply ramp with PD low ---------------------------------------
vsb  sb   0 pwl(0 0 10u {vdd})
rsb  sb   vdb 1
rpb  pdb  0 1k
xb   vdb  0 pdb vbpb vbnb bias
cwb1 vbpb 0 200f
cwb2 vbnb 0 200f

* Loads on the ramping supply, sensed units with drains at the rails
xplb 0 vbpb vdb vdb sg13_lv_pmos w=8u l=0.5u m=59
xnlb vdb vbnb 0 0 sg13_lv_nmos w=2u l=0.5u m=59
vspb dspb 0 0
xspb dspb vbpb vdb vdb sg13_lv_pmos w=8u l=0.5u
vsnb dsnb vdb 0
xsnb dsnb vbnb 0 0 sg13_lv_nmos w=2u l=0.5u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vspa) i(vsna) i(vspb) i(vsnb) i(vsa) v(sa) v(sb) v(pda)
tran 2n 12u
wrdata bias_start.dat i(vspa) i(vsna) i(vspb) i(vsnb) i(vsa) v(sa) v(sb) v(pda)
.endc

.end
