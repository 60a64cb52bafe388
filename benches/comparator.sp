comparator: StrongARM decision time, hysteresis, kickback and power at 320 MHz
* ==============================================================================
* comparator.sp : comparator decision time, hysteresis and kickback
* ==============================================================================

.param period = 3.125n
.param vcm    = {0.42*vdd}
.param rsrc   = 20k
.param cnode  = 0.5p

* ---- Clock through a kit inverter ---------------------------------------------
* The source is inverted, so CLK rises 1 ns into every period.
vdl  vdl  0 {vddd}
vck  ckin 0 pulse({vddd} 0 1n 50p 50p {period/2-50p} {period})
xck  clk  ckin vdl 0 sg13g2_inv_2
cck  clk  0 10f

* ---- Inputs from a resonator-like node ---------------------------------------------
* The differential input first ramps slowly up and down through zero (hysteresis
* and kickback), then alternates its sign every clock as a square wave at fs/2
* with edges 0.5 ns after CLK rises, at seven amplitudes of 20 clocks each
* (decision time). The RC of the node leaves about 0.15 of the square wave's
* amplitude at the pins, and the post script reads the pins, never the sources.
.param tramp = {96*period}
.param thalf = {48*period}
.param tsq   = {20*period}
vsq  sq   0 pulse(-1 1 1.5n 10p 10p {period-10p} {2*period})
vrmp rmp  0 pwl(0 -2m {thalf} 2m {tramp} -2m {tramp+10p} 0)
vamp amp  0 pwl(0 0 {tramp} 0
+ {tramp+10p}       0.5m {tramp+tsq}   0.5m {tramp+tsq+10p}   1.5m
+ {tramp+2*tsq}     1.5m {tramp+2*tsq+10p} 5m {tramp+3*tsq}   5m
+ {tramp+3*tsq+10p} 15m  {tramp+4*tsq} 15m  {tramp+4*tsq+10p} 50m
+ {tramp+5*tsq}     50m  {tramp+5*tsq+10p} 150m {tramp+6*tsq} 150m
+ {tramp+6*tsq+10p} 1    {tramp+7*tsq} 1)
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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(q) v(inp) v(inn) i(vdd) v(rmp) v(amp) v(srcp) v(srcn)
tran 5p 740n
wrdata comparator.dat v(clk) v(q) v(inp) v(inn) i(vdd) v(rmp) v(amp) v(srcp) v(srcn)
.endc

.end
