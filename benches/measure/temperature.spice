.control
* The trim search runs first, at the corner's temperature, and leaves the codes in the trim
* sources. Nothing is written unless it found every code, and the sweep starts from the const
* plot, so a failed sweep has no currents to write.

* OUTPUTS FROM -20 TO 100 C
if vecmin(codes) >= 0
  alter vcal = 0
  alter vdeliver = $&high
  setplot const
  dc temp -20 100 1
  set wr_singlescale
  set wr_vecnames
  wrdata temperature_out i(vout0) i(vout1) i(vout2) i(vout3)
end
.endc
