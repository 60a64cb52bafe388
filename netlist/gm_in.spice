* ==============================================================================
* gm_in.spice : Nauta input transconductor, AC-coupled
* ==============================================================================
* INP above INN pushes current into OUTP. The gates are biased at the trip
* point of a replica inverter on the same rail through rppd, so the input
* common mode never reaches the inverters.
.subckt gm_in VDD VSS PD VBP INP INN OUTP OUTN

* rail source, also the power-down switch
XMS    RAIL VBP  VDD  VDD  sg13_lv_pmos w=8u   l=0.5u  m=3    ; 3 bias units, 30 uA

* input coupling and gate bias
XCP    INP  GP   cap_cmim w=18.25u l=18.25u           ; 0.5 pF, ten times the gate; the replica charges
XCN    INN  GN   cap_cmim w=18.25u l=18.25u           ; it from 0 V after power-down within 0.5 us at slow
XRP    GP   TRIP VSS rppd w=0.5u l=50u               ; 26 kohm, gates settle inside the wake-up at slow
XRN    GN   TRIP VSS rppd w=0.5u l=50u

* transconductors
XMN1   OUTN GP   VSS  VSS  sg13_lv_nmos w=4.8u l=0.5u  ng=2   ; 1.7 uA/um at slow, -20 C, so the rail source keeps 68 mV
XMP1   OUTN GP   RAIL RAIL sg13_lv_pmos w=16u  l=0.5u  ng=4   ; trip point near the resonator common mode, gm as with 5 units
XMN2   OUTP GN   VSS  VSS  sg13_lv_nmos w=4.8u l=0.5u  ng=2
XMP2   OUTP GN   RAIL RAIL sg13_lv_pmos w=16u  l=0.5u  ng=4

* trip-point replica
XMN3   TRIP TRIP VSS  VSS  sg13_lv_nmos w=1.2u l=0.5u         ; quarter copy
XMP3   TRIP TRIP RAIL RAIL sg13_lv_pmos w=4u   l=0.5u

* power-down clamp on the rail source
XMPD   VBP  PDB  VDD  VDD  sg13_lv_pmos w=1u   l=0.13u        ; holds the source off
XMPDN  PDB  PD   VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
XMPDP  PDB  PD   VDD  VDD  sg13_lv_pmos w=0.6u l=0.13u
.ends gm_in
