# PIN SIDES
# The line's controls and div_clk face the analog macro on the left edge, and the
# controller's pins leave at the top. Pins on the right edge put clk on Metal3 beside
# a VDD strap, which detailed routing took about 100 s of repair passes to clear.
set_io_pin_constraint -pin_names {in_sel out_sel cal x[0] x[1] x[2] div_clk} -region left:*
set_io_pin_constraint -pin_names {clk rst_n start gate_short code[*] busy done error rd_sel[*] rd_data[*]} -region top:*
