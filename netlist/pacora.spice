* ==============================================================================
* pacora.spice : Pacora analog top with kit logic and filter bridges
* ==============================================================================
* Included by benches, never listed as a cell. The deck that includes it must
* define the d_cosim model lookahead_filter_model, because only the deck text
* knows the project root.

.subckt pacora VDDA VSSA VDDD VSSD CLK PD INP INN
+ F0 F1 F2 F3 F4 F5 F6 F7 Q0 Q1 Q2 Q3 Q4
+ FN2_11 FN2_10 FN2_9 FN2_8 FN2_7 FN2_6 FN2_5 FN2_4 FN2_3 FN2_2 FN2_1 FN2_0
+ FD2_11 FD2_10 FD2_9 FD2_8 FD2_7 FD2_6 FD2_5 FD2_4 FD2_3 FD2_2 FD2_1 FD2_0
+ DOUT DX

* ------------------------------------------------------------------------------
* Analog blocks
* ------------------------------------------------------------------------------
XBIAS  VDDA VSSA PD VBP VBN bias
XGM    VDDA VSSA PD VBP INP INN N1P N1N gm_in
XRES   VDDA VSSA PD VBP VBN N1P N1N N2P N2N
+      F0 F1 F2 F3 F4 F5 F6 F7 Q0 Q1 Q2 Q3 Q4 resonator
XCMP   VDDA VSSA CLKD N2P N2N DX DXB comparator
XDAC   VDDA VSSA PD VBP VBN DOUT GCLK CLKD N1P N1N N2P N2N dac

* ------------------------------------------------------------------------------
* Kit logic on VDDD
* ------------------------------------------------------------------------------
* The clock gate sits on VDDD so that nothing on VDDA toggles in power-down.
XPDI   RUN PD VDDD VSSD sg13g2_inv_1
XICG   GCLK CLK RUN VDDD VSSD sg13g2_lgcp_1
XCKI   GCLKB GCLK VDDD VSSD sg13g2_inv_1
XMUX   VMUX SNEG SPOS DX VDDD VSSD sg13g2_mux2_1
XFLOP  DOUT DOUTB GCLKB VMUX RUN VDDD VSSD sg13g2_dfrbp_1

* ------------------------------------------------------------------------------
* Look-ahead filter through d_cosim
* ------------------------------------------------------------------------------
* Pin order is clk rst_n x fn2[11:0] fd2[11:0]. Bridge delays are the flow's
* clock-to-output at the typical corner, never the 1 ns default.
AFIN   [GCLK RUN DX FN2_11 FN2_10 FN2_9 FN2_8 FN2_7 FN2_6 FN2_5 FN2_4 FN2_3
+       FN2_2 FN2_1 FN2_0 FD2_11 FD2_10 FD2_9 FD2_8 FD2_7 FD2_6 FD2_5 FD2_4
+       FD2_3 FD2_2 FD2_1 FD2_0]
+      [D_CLK D_RST D_X D_N11 D_N10 D_N9 D_N8 D_N7 D_N6 D_N5 D_N4 D_N3 D_N2
+       D_N1 D_N0 D_D11 D_D10 D_D9 D_D8 D_D7 D_D6 D_D5 D_D4 D_D3 D_D2 D_D1
+       D_D0] pacora_filter_in
AFILT  [D_CLK D_RST D_X D_N11 D_N10 D_N9 D_N8 D_N7 D_N6 D_N5 D_N4 D_N3 D_N2
+       D_N1 D_N0 D_D11 D_D10 D_D9 D_D8 D_D7 D_D6 D_D5 D_D4 D_D3 D_D2 D_D1
+       D_D0] [D_SPOS D_SNEG] lookahead_filter_model
AFOUT  [D_SPOS D_SNEG] [SPOS SNEG] pacora_filter_out
.model pacora_filter_in  adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p)
.model pacora_filter_out dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} input_load=1f
+                                   t_rise=60p t_fall=60p)

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
CW1P   N1P  VSSA 15f
CW1N   N1N  VSSA 15f
CW2P   N2P  VSSA 15f
CW2N   N2N  VSSA 15f
CWCK   GCLK VSSD 8f
CWDX   DX   VSSD 5f
CWV    DOUT VSSD 5f
.ends pacora
