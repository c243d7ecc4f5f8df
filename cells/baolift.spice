* Baolift top level

.subckt baolift vdd vss clk vref en trim4 trim3 trim2 trim1 trim0 vout ready

* Enable synchroniser and ready flag, the flow's gate-level netlist, on its own supply
xlogic vdd vlogic vss baolift_logic_supply
xctrl clk en up run ready vlogic vss baolift_ctrl

* Regulation loop
xgate clk run up done strobe phase vdd vss baolift_clkgate
xcmp tap vref strobe up done vdd vss baolift_comparator
xdiv vout trim4 trim3 trim2 trim1 trim0 tap vdd vss baolift_divider

* Pump
xgen phase ck_a ck_b vdd vss baolift_clkgen
xrail vref en vdrv clk vdd vss baolift_rail
xcore ck_a ck_b vdrv vout vdd vss baolift_core

* Routing between blocks, an estimate until drawn
cw_tap tap vss 10f
cw_strobe strobe vss 10f
cw_phase phase vss 10f
cw_up up vss 5f
cw_done done vss 5f
cw_run run vss 5f
.ends baolift
