Baolift divider ratio through the tap tree at every code for the model
* The model command fills in the header and the netlist.
.options num_threads=1
.include @HEADER@
.include @NETLIST@

* Supply, and the output at each code's own level, for the resistors' voltage coefficient
vsup vdd 0 {vdd}
vo vout 0 5.0

* Trim bits, set by the loop below
vbit4 bit4 0 0
vbit3 bit3 0 0
vbit2 bit2 0 0
vbit1 bit1 0 0
vbit0 bit0 0 0
rt4 bit4 c4 200
rt3 bit3 c3 200
rt2 bit2 c2 200
rt1 bit1 c1 200
rt0 bit0 c0 200

* Tap as the comparator input sees it, read through the tree
xdut vout c4 c3 c2 c1 c0 tap vdd 0 baolift_divider
cw_tap tap 0 10f

.control
let code = 0
let supply = @vsup[dc]
let high = 0
let ratio = 0
let conductance = 0
let level = 0
while code lt 32
  let level = 4.5 + 0.03125 * code
  alter vo dc = $&level
  let high = supply * (floor(code / 16) - 2 * floor(code / 32))
  alter vbit4 dc = $&high
  let high = supply * (floor(code / 8) - 2 * floor(code / 16))
  alter vbit3 dc = $&high
  let high = supply * (floor(code / 4) - 2 * floor(code / 8))
  alter vbit2 dc = $&high
  let high = supply * (floor(code / 2) - 2 * floor(code / 4))
  alter vbit1 dc = $&high
  let high = supply * (code - 2 * floor(code / 2))
  alter vbit0 dc = $&high
  op
  let ratio = v(tap) / v(vout)
  let conductance = -i(vo) / v(vout)
  echo code $&code ratio $&ratio conductance $&conductance
  destroy all
  let code = code + 1
end
.endc
.end
