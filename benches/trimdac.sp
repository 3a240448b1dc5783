Trim DAC bench: the re-mirror's gain over the site current and the pin voltage, and the linearity of the 32 codes

* supply, and the code through kit buffers in normal operation
Vdd vdd 0 {vdd}
Vbit0 level0 0 0
Vbit1 level1 0 0
Vbit2 level2 0 0
Vbit3 level3 0 0
Vbit4 level4 0 {vdd}
Xb_trim0 level0 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2
Xb_trim1 level1 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2
Xb_trim2 level2 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_2
Xb_trim3 level3 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_2
Xb_trim4 level4 0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_2
Xb_sel_cmp 0 0 0 vdd vdd sel_cmp sky130_fd_sc_hd__buf_2

* the core's fifth mirror output, as a source of 1 Gohm and 0.5 pF
.param iin=10u vload=0.6
Iin 0 src {iin}
Rsrc src 0 1G
Csrc src 0 0.5p
Vsensein src idac 0

* pin load, and icmp held where the calibration comparator rests
Vsenseout iout load 0
Rload load bias 1k
Cload load 0 2p
Vload bias 0 {vload}
Vicmp icmp 0 0.7

Xdut vdd 0 idac trim0 trim1 trim2 trim3 trim4 sel_cmp iout icmp trimdac

.control
set num_threads=1
option num_threads=1

* gain at code 16, 10 uA into 0.6 V, the calibration's point
op
let gain_ref = i(vsenseout) / i(vsensein)
print gain_ref
set reference = "$&gain_ref"
let supply = v(vdd)
set store = $curplot
let pin = vector(32) * 0

* 10 to 20 uA against 0, 0.55 and 1.1 V on the pin
dc Iin 10u 20u 2.5u Vload 0 1.1 0.55
let change = 100 * (i(vsenseout) / i(vsensein) / $reference - 1)

* largest change, signed
let highest = vecmax(change)
let lowest = vecmin(change)
let remirror_change_pct = highest
if abs(lowest) > abs(highest)
  let remirror_change_pct = lowest
end
print remirror_change_pct

* pin current of every code at the calibration's point
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let level = {$store}.supply * (floor($code / 1) - 2 * floor($code / 2))
  alter vbit0 = $&level
  let level = {$store}.supply * (floor($code / 2) - 2 * floor($code / 4))
  alter vbit1 = $&level
  let level = {$store}.supply * (floor($code / 4) - 2 * floor($code / 8))
  alter vbit2 = $&level
  let level = {$store}.supply * (floor($code / 8) - 2 * floor($code / 16))
  alter vbit3 = $&level
  let level = {$store}.supply * floor($code / 16)
  alter vbit4 = $&level
  op
  let {$store}.pin[$code] = i(vsenseout)
end
setplot $store

* steps against the mean step; the DNL is left unprinted if the span is not positive
let steps = pin[1,31] - pin[0,30]
let lsb = (pin[31] - pin[0]) / 31
let monotonic = 1
if vecmin(steps) <= 0
  let monotonic = 0
end
print monotonic
if lsb > 0
  let dnl = steps / lsb - 1
  let dnl_worst_abs_lsb = vecmax(abs(dnl))
  let dnl_carry8_lsb = dnl[7]
  let dnl_carry16_lsb = dnl[15]
  let dnl_carry24_lsb = dnl[23]
  let lsb_pct = 100 * lsb / pin[16]
  print dnl_worst_abs_lsb dnl_carry8_lsb dnl_carry16_lsb dnl_carry24_lsb lsb_pct
else
  echo "trimdac: the pin current does not rise from code 0 to code 31"
end
.endc
.end
