comparator: StrongARM decision time, hysteresis, kickback and power at 320 MHz
* ==============================================================================
* comparator.sp : comparator decision time, hysteresis and kickback
* ==============================================================================

.param period = 3.125n
.param vcm    = {0.42*vdd}             ; about half of the Nauta cells' local rail
.param rsrc   = 20k
.param cnode  = 0.5p

* ---- Clock through a kit inverter ---------------------------------------------
* The source is inverted, so CLK rises 1 ns into every period.
vdl  vdl  0 {vddd}
vck  ckin 0 pulse({vddd} 0 1n 50p 50p {period/2-50p} {period})
xck  clk  ckin vdl 0 sg13g2_inv_2
cck  clk  0 10f

* ---- Inputs from a resonator-like node ---------------------------------------------
* The differential input first ramps up and down through zero (hysteresis, offset
* and kickback), then alternates its sign every clock as a square wave at fs/2
* with edges 0.5 ns after CLK rises, at seven falling amplitudes of 20 clocks
* each (decision time). The ramp follows 16 mV u^3 in pieces of six clocks, so
* it steps 0.04 mV per clock near zero and still reaches the offset of a
* mismatch sample. Large amplitudes come first, so what is left of the ramp
* has decayed before the small ones. The RC of the node leaves about 0.15 of
* the square wave's amplitude at the pins, and the post script reads the pins,
* never the sources.
.param tramp = {96*period}
.param tsq   = {20*period}
vsq  sq   0 pulse(-1 1 1.5n 10p 10p {period-10p} {2*period})
.param tstep = {6*period}
vrmp rmp  0 pwl(0 -16m {tstep} -6.75m {2*tstep} -2m {3*tstep} -0.25m {4*tstep} 0
+ {5*tstep} 0.25m {6*tstep} 2m {7*tstep} 6.75m {8*tstep} 16m
+ {9*tstep} 6.75m {10*tstep} 2m {11*tstep} 0.25m {12*tstep} 0
+ {13*tstep} -0.25m {14*tstep} -2m {15*tstep} -6.75m {16*tstep} -16m {16*tstep+10p} 0)
vamp amp  0 pwl(0 0 {tramp} 0
+ {tramp+10p}       1    {tramp+tsq}   1    {tramp+tsq+10p}   150m
+ {tramp+2*tsq}     150m {tramp+2*tsq+10p} 50m {tramp+3*tsq}  50m
+ {tramp+3*tsq+10p} 15m  {tramp+4*tsq} 15m  {tramp+4*tsq+10p} 5m
+ {tramp+5*tsq}     5m   {tramp+5*tsq+10p} 1.5m {tramp+6*tsq} 1.5m
+ {tramp+6*tsq+10p} 0.5m {tramp+7*tsq} 0.5m)
bdif dif  0 v = v(sq) * v(amp) + v(rmp)
bsp  srcp 0 v = {vcm} + 0.5 * v(dif)
bsn  srcn 0 v = {vcm} - 0.5 * v(dif)
rsp  srcp inp {rsrc}
rsn  srcn inn {rsrc}
cnp  inp  0 {cnode}
cnn  inn  0 {cnode}

* ---- Device under test and its loads ---------------------------------------------
vdd  vdda 0 {vdd}
xdut vdda 0 clk inp inn q qb comparator
xmux muxo 0 vdl q vdl 0 sg13g2_mux2_1
cq   q    0 5f
cqb  qb   0 5f
cmx  muxo 0 5f

* Estimated wire loads on the comparator's own nets (about 0.15 fF/um)
cwck xdut.clkb 0 2f
cwtl xdut.tail 0 1f
cwxp xdut.xp   0 1f
cwxn xdut.xn   0 1f
cwop xdut.op   0 1.5f
cwon xdut.on   0 1.5f
cwpb xdut.opb  0 1f
cwnb xdut.onb  0 1f

.control
set num_threads=1

* Decisions that land within microvolts of the threshold stop the solver with
* "timestep too small" at reltol 1e-3, so this bench tightens it.
option reltol=1e-4

set wr_singlescale
set wr_vecnames
save v(clk) v(q) v(inp) v(inn) i(vdd) v(rmp) v(amp) v(srcp) v(srcn)
tran 5p 740n
wrdata comparator.dat v(clk) v(q) v(inp) v(inn) i(vdd) v(rmp) v(amp) v(srcp) v(srcn)
.endc

.end
