ISSRA write decoder testbench
* ISO clear of both enable latches, byte selection of all 32 word lines, and the shared write timer

.include ../build/xschem/issra_write_decoder.spice
.include ../build/xschem/issra_write_driver.spice

* word line loads of the extracted array, from make build
.include ../build/extracted/wwl_loads.inc
.include write_decoder.inc

.control
echo "iso_mv = $&iso_mv"
echo "wrong_lines = $&wrong_lines"
echo "timer_margin_ns = $&timer_margin_ns"
.endc
.end
