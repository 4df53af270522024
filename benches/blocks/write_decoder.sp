write decoder at a corner
.include corner.inc
.include sg13g2_stdcell.spice
.include ../../build/xschem/issra_write_decoder.spice
.include ../../build/xschem/issra_write_driver.spice
.include ../../build/extracted/wwl_loads.inc
.include ../../benches/write_decoder.inc
.options method=gear reltol=1e-4 klu

.control
* print the figures and hold them to the rows of the specification
echo "figure iso_mv = $&iso_mv"
echo "figure wrong_lines = $&wrong_lines"
echo "figure timer_margin_ns = $&timer_margin_ns"
if (iso_mv le 300) and (wrong_lines eq 0) and (timer_margin_ns ge 0)
  echo "write_decoder: PASS"
else
  echo "write_decoder: FAIL"
end
.endc
.end
