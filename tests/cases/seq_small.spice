* hand-written test case for issra/sequencer_state.py: five kit flops,
* ISO held on a Q_N (as synthesis gives it), logic cells left out.
* alias ISO state_4
* alias PERIPH_OFF state_3
* alias ARRAY_OFF state_2
* alias READY state_1
.subckt issra_sequencer CLKB SLEEP RST_N ISO PERIPH_OFF ARRAY_OFF READY VDD VSS
xu_cg gclk CLKB cg_en VDD VSS sg13g2_lgcp_1
xa READY nra gclk d1 RST_N VDD VSS sg13g2_dfrbp_1
xb niso ISO gclk d4 RST_N VDD VSS sg13g2_dfrbp_1
xc state_0 nsa gclk d0 RST_N VDD VSS sg13g2_dfrbp_1
xd PERIPH_OFF gclk d3 RST_N VDD VSS sg13g2_dfrbpq_1
xe ARRAY_OFF nae gclk d2 RST_N VDD VSS sg13g2_dfrbp_1
x1 cg_en READY n9 VDD VSS sg13g2_nand2_1
.ends issra_sequencer
