* ==============================================================================
* gm_in.spice : Nauta input transconductor, AC-coupled
* ==============================================================================
* INP above INN pushes current into OUTP. The gates are biased at the trip
* point of a replica inverter on the same rail through rppd, so the input
* common mode never reaches the inverters.
.subckt gm_in VDD VSS PD VBP INP INN OUTP OUTN

* rail source, also the power-down switch
XMS    RAIL VBP  VDD  VDD  sg13_lv_pmos w=8u   l=0.5u  m=5    ; 5 bias units, 50 uA

* input coupling and gate bias
XCP    INP  GP   cap_cmim w=25.8u l=25.8u             ; 1 pF, ten times the gate
XCN    INN  GN   cap_cmim w=25.8u l=25.8u
XRP    GP   TRIP VSS rppd w=0.5u l=100u              ; 52 kohm, 3 MHz corner with 1 pF
XRN    GN   TRIP VSS rppd w=0.5u l=100u

* transconductors
XMN1   OUTN GP   VSS  VSS  sg13_lv_nmos w=2.4u l=0.5u         ; 22 uA at gm/ID 11, square law cancels
XMP1   OUTN GP   RAIL RAIL sg13_lv_pmos w=8u   l=0.5u  ng=2   ; mid-rail trip point
XMN2   OUTP GN   VSS  VSS  sg13_lv_nmos w=2.4u l=0.5u
XMP2   OUTP GN   RAIL RAIL sg13_lv_pmos w=8u   l=0.5u  ng=2

* trip-point replica
XMN3   TRIP TRIP VSS  VSS  sg13_lv_nmos w=0.6u l=0.5u         ; quarter copy, 5.5 uA
XMP3   TRIP TRIP RAIL RAIL sg13_lv_pmos w=2u   l=0.5u

* power-down clamp on the rail source
XMPD   VBP  PDB  VDD  VDD  sg13_lv_pmos w=1u   l=0.13u        ; holds the source off
XMPDN  PDB  PD   VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
XMPDP  PDB  PD   VDD  VDD  sg13_lv_pmos w=0.6u l=0.13u
.ends gm_in
