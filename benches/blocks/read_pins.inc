* read port pins through kit buffers, with the core's wires on them
xbclkb clkb clkb_in vbench 0 sg13g2_buf_1
xbab0 ab0 ab0_in vbench 0 sg13g2_buf_1
xbab1 ab1 ab1_in vbench 0 sg13g2_buf_1
xbab2 ab2 ab2_in vbench 0 sg13g2_buf_1
xbab3 ab3 ab3_in vbench 0 sg13g2_buf_1
xbreb reb reb_in vbench 0 sg13g2_buf_1
xbready ready ready_in vbench 0 sg13g2_buf_1
xbiso iso iso_in vbench 0 sg13g2_buf_1

* core wires on the decoder inputs at 0.2 fF/um, and the sequencer's clock gate, idle while awake
cclkb clkb 0 16f $ 70 um up the read decoder, and 10 um to the sequencer's clock gate
creb reb 0 3f $ 15 um: pin to the read enable latch
ciso iso 0 40f $ 200 um: up both decoders and along the 16 read buffers
cready ready 0 28f $ 140 um: up both decoders and to the pin
cab0 ab0 0 3f $ 15 um: pin to the address latch
cab1 ab1 0 3f $ 15 um
cab2 ab2 0 3f $ 15 um
cab3 ab3 0 3f $ 15 um
xgate gclk clkb 0 vdd 0 sg13g2_lgcp_1
