* powerdown : whole circuit in power-down with CLK running
* ==============================================================================
* VDDA current is averaged over the last 100 ns of a 0.2 us transient with CLK
* at 320 MHz; at the fast corner its averages over 0.05-0.1, 0.1-0.2, 0.2-0.3
* and 0.3-0.5 us agree within 0.0001%. A second run with CLK stopped holds the
* operating point, so its current is averaged over the last 50 ns of 0.1 us,
* and anything on VDDA that toggles in power-down shows as the difference.
.include $ROOT/netlist/pacora.spice
.model lookahead_filter_model d_cosim simulation="$ROOT/build/cosim/lookahead_cosim.so" delay=150p

VDDA  vdda 0 {vdd}
VDDD  vddd 0 {vddd}
VCKR  ckr  0 pulse(0 {vddd} 0 50p 50p 1.5125n 3.125n)
XCKB  ck   ckr  vddd 0 sg13g2_buf_4
VPD   pd   0 {vdd}
VSP   sp   0 0.6
VSN   sn   0 0.6
RIP   sp   inp  100
RIN   sn   inn  100
XTOP  vdda 0 vddd 0 ck pd inp inn
+     0 0 0 0 0 0 0 0  0 0 0 0 0
+     0 0 0 0 0 0 0 0 0 0 0 0  0 0 0 0 0 0 0 0 0 0 0 0
+     dout dx pacora
CDO   dout 0 5f
CDX   dx   0 5f

.control
set num_threads=1
save i(vdda)
tran 100p 0.2u 0 100p
meas tran i_running avg i(vdda) from=0.1u to=0.2u
let i_ua = -1e6 * i_running
print i_ua

* the second run is a new plot, so the first figure is read as tran1.i_ua
alter @vckr[pulse] = [ 0 0 0 50p 50p 1.5125n 3.125n ]
tran 100p 0.1u 0 100p
meas tran i_stopped avg i(vdda) from=0.05u to=0.1u
let i_stopped_ua = -1e6 * i_stopped
let clock_share_ua = tran1.i_ua - i_stopped_ua
print i_stopped_ua clock_share_ua
.endc
.end
