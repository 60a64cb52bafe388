* ==============================================================================
* resonator.spice : Gm-C resonator, two Nauta integrators
* ==============================================================================

* ------------------------------------------------------------------------------
* Nauta integrator on a current-fed rail
* ------------------------------------------------------------------------------
* INA drives OUTA and INB drives OUTB. Every inverter sits on RAIL, which the
* PMOS source feeds, so gm follows the constant-gm current and not VDD.
.subckt resonator_integrator VDD VSS VBP INA INB OUTA OUTB RAIL

* rail source, also the power-down switch
XMS    RAIL VBP  VDD  VDD  sg13_lv_pmos w=8u    l=0.5u  m=100  ; 100 bias units, 1 mA for six inverters

* main inverters
* Each inverter runs near 2 uA/um in the NMOS and 0.8 uA/um in the PMOS at
* slow, -20 C. That holds VGS plus VSG to 0.90 V and leaves the rail source
* more than 50 mV above its saturation voltage at 1.08 V from -20 to 85 C.
XMN1   OUTA INA  VSS  VSS  sg13_lv_nmos w=48u   l=0.5u  ng=16  ; gm/ID 20 at slow, L 0.5 for a 60 mV lower threshold
XMP1   OUTA INA  RAIL RAIL sg13_lv_pmos w=120u  l=0.25u ng=24  ; 2.5 times the NMOS, VSG 0.50 V at slow, -20 C
XMN2   OUTB INB  VSS  VSS  sg13_lv_nmos w=48u   l=0.5u  ng=16
XMP2   OUTB INB  RAIL RAIL sg13_lv_pmos w=120u  l=0.25u ng=24

* diode inverters, equal to the main ones so the common-mode loop gain stays
* below one half around the two cells
XMN3   OUTA OUTA VSS  VSS  sg13_lv_nmos w=48u   l=0.5u  ng=16
XMP3   OUTA OUTA RAIL RAIL sg13_lv_pmos w=120u  l=0.25u ng=24
XMN6   OUTB OUTB VSS  VSS  sg13_lv_nmos w=48u   l=0.5u  ng=16
XMP6   OUTB OUTB RAIL RAIL sg13_lv_pmos w=120u  l=0.25u ng=24

* cross inverters, cancelling a fixed share of the node loss
XMN4   OUTB OUTA VSS  VSS  sg13_lv_nmos w=50.4u l=0.5u  ng=16  ; 5% over the diode pair, Q 52 at code 0 at slow, -20 C
XMP4   OUTB OUTA RAIL RAIL sg13_lv_pmos w=126u  l=0.25u ng=24
XMN5   OUTA OUTB VSS  VSS  sg13_lv_nmos w=50.4u l=0.5u  ng=16
XMP5   OUTA OUTB RAIL RAIL sg13_lv_pmos w=126u  l=0.25u ng=24

* rail decoupling
XCR    RAIL VSS  cap_cmim w=20u l=20u                       ; 600 fF, holds the rail against code switching
.ends resonator_integrator

* ------------------------------------------------------------------------------
* Q code bit: current-starved cross-coupled inverter pair
* ------------------------------------------------------------------------------
* Head and foot are fed by matched long-channel copies of the bias units (about
* 1 uA for weight 1), so gm follows the bias and not the node common mode.
* Head and foot are differential virtual grounds and the pair is small,
* so the code moves the node capacitance very little.
.subckt resonator_qbit VDD VSS VBP VBN Q NP NN weight=1
XMI1   QB   Q    VDD  VDD  sg13_lv_pmos w=0.3u  l=0.13u         ; static code, minimum inverter
XMI2   QB   Q    VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u

* head source and switch
XMHS   HS   VBP  VDD  VDD  sg13_lv_pmos w=6.4u  l=4u    m={weight} ; unit W/L over 10, 1 uA a weight
XMH    HEAD QB   HS   VDD  sg13_lv_pmos w=1.2u  l=0.13u         ; switch, at most 16 uA through it
* foot sink and switch
XMFS   FS   VBN  VSS  VSS  sg13_lv_nmos w=1.6u  l=4u    m={weight} ; same ratio to the NMOS unit as the head
XMF    FOOT Q    FS   VSS  sg13_lv_nmos w=0.6u  l=0.13u

* neg-R pair
XMN1   NP   NN   FOOT VSS  sg13_lv_nmos w=0.6u  l=0.13u m={weight} ; small, so the code adds little node capacitance
XMP1   NP   NN   HEAD HEAD sg13_lv_pmos w=1.2u  l=0.13u m={weight}
XMN2   NN   NP   FOOT VSS  sg13_lv_nmos w=0.6u  l=0.13u m={weight}
XMP2   NN   NP   HEAD HEAD sg13_lv_pmos w=1.2u  l=0.13u m={weight}
.ends resonator_qbit

* ------------------------------------------------------------------------------
* F code bit: switched capacitor on each side
* ------------------------------------------------------------------------------
.subckt resonator_fbit VSS F NP NN weight=1
XCP    NP   SP   cap_cmim w=2.47u l=2.47u m={weight}          ; 9.6 fF LSB, 0.2% to 0.4% of f0 over the corners
XCN    NN   SN   cap_cmim w=2.47u l=2.47u m={weight}
XMSP   SP   F    VSS  VSS  sg13_lv_nmos w=1.2u  l=0.13u m={weight} ; 0.35 kohm, 4 ps with the unit
XMSN   SN   F    VSS  VSS  sg13_lv_nmos w=1.2u  l=0.13u m={weight}
.ends resonator_fbit

* ------------------------------------------------------------------------------
* Resonator
* ------------------------------------------------------------------------------
.subckt resonator VDD VSS PD VBP VBN N1P N1N N2P N2N
+ F0 F1 F2 F3 F4 F5 F6 F7 Q0 Q1 Q2 Q3 Q4

* integrators, N1 to N2 non-inverting, N2 to N1 inverting
XA     VDD VSS VBP N1N N1P N2P N2N RAILA resonator_integrator
XB     VDD VSS VBP N2P N2N N1P N1N RAILB resonator_integrator

* power-down clamp on the rail sources
XMPD   VBP  PDB  VDD  VDD  sg13_lv_pmos w=1u   l=0.13u          ; beside the bias clamp, holds the sources off
XMPDN  PDB  PD   VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
XMPDP  PDB  PD   VDD  VDD  sg13_lv_pmos w=0.6u l=0.13u

* fixed node capacitance
XC1P   N1P  VSS  cap_cmim w=5u  l=5u                         ; 37 fF, with about 400 fF of drawn wiring sets the code range
XC1N   N1N  VSS  cap_cmim w=5u  l=5u
XC2P   N2P  VSS  cap_cmim w=5u  l=5u
XC2N   N2N  VSS  cap_cmim w=5u  l=5u

* frequency code, both node pairs
XF10   VSS F0 N1P N1N resonator_fbit weight=1
XF11   VSS F1 N1P N1N resonator_fbit weight=2
XF12   VSS F2 N1P N1N resonator_fbit weight=4
XF13   VSS F3 N1P N1N resonator_fbit weight=8
XF14   VSS F4 N1P N1N resonator_fbit weight=16
XF15   VSS F5 N1P N1N resonator_fbit weight=32
XF16   VSS F6 N1P N1N resonator_fbit weight=64
XF17   VSS F7 N1P N1N resonator_fbit weight=128
XF20   VSS F0 N2P N2N resonator_fbit weight=1
XF21   VSS F1 N2P N2N resonator_fbit weight=2
XF22   VSS F2 N2P N2N resonator_fbit weight=4
XF23   VSS F3 N2P N2N resonator_fbit weight=8
XF24   VSS F4 N2P N2N resonator_fbit weight=16
XF25   VSS F5 N2P N2N resonator_fbit weight=32
XF26   VSS F6 N2P N2N resonator_fbit weight=64
XF27   VSS F7 N2P N2N resonator_fbit weight=128

* Q code, neg-R on the N1 pair only, because Q follows the summed loss
XQ0    VDD VSS VBP VBN Q0 N1P N1N resonator_qbit weight=1
XQ1    VDD VSS VBP VBN Q1 N1P N1N resonator_qbit weight=2
XQ2    VDD VSS VBP VBN Q2 N1P N1N resonator_qbit weight=4
XQ3    VDD VSS VBP VBN Q3 N1P N1N resonator_qbit weight=8
XQ4    VDD VSS VBP VBN Q4 N1P N1N resonator_qbit weight=16
.ends resonator
