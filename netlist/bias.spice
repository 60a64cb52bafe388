* ==============================================================================
* bias.spice : constant-gm bias on rppd with start-up
* ==============================================================================

.subckt bias VDD VSS PD VBP VBN

* ---- Core ----------------------------------------------------------------------
* Every core device is two unit devices, so VBP and VBN carry the unit gate
* voltages at twice the unit current.
XMP1  VBN   VBP  VDD  VDD  sg13_lv_pmos w=8u l=0.5u m=2      ; unit PMOS x2, 20 uA into the VBN diode
XMP2  VBP   VBP  VDD  VDD  sg13_lv_pmos w=8u l=0.5u m=2      ; unit PMOS x2, VBP diode
XMN1  VBN   VBN  VSS  VSS  sg13_lv_nmos w=2.2u l=0.5u m=2    ; unit NMOS x2, 10% wide to cancel the drain-voltage errors of MP1 and the unit
XMN2  NSW   VBN  NS   VSS  sg13_lv_nmos w=2u l=0.5u m=8      ; K = 4, sets gm(MN1) = 1/R in square law
XMNS  VBP   PDB  NSW  VSS  sg13_lv_nmos w=4u l=0.13u         ; series switch, stacks MN2 off in power-down to cut its leakage
XR1   NS    VSS  VSS       rppd w=1u l=15u                   ; about 4 kohm, 10 uA unit current at tt

* ---- Start-up --------------------------------------------------------------------
XMSU  NX    PD   VDD  VDD  sg13_lv_pmos w=0.15u l=8u         ; weak pull-up, well under 1 uA at tt
XMSD  NX    VBN  VSS  VSS  sg13_lv_nmos w=2u l=0.5u          ; unit NMOS, holds NX low once the core runs
XMSK  VBP   NX   VSS  VSS  sg13_lv_nmos w=0.15u l=1u       ; weak kick, no current overshoot at any corner
XMSP  NX    PD   VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u       ; holds the kick off in power-down

* ---- Power-down -------------------------------------------------------------------
XMIP  PDB   PD   VDD  VDD  sg13_lv_pmos w=0.5u l=0.13u       ; PD inverter
XMIN  PDB   PD   VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u       ; PD inverter
XMPP  VBP   PDB  VDD  VDD  sg13_lv_pmos w=2u l=0.13u         ; VBP to VDD, fast enough against 60 unit gates
XMPN  VBN   PD   VSS  VSS  sg13_lv_nmos w=1u l=0.13u         ; VBN to VSS

.ends bias
