Trim DAC bench: the re-mirror's gain over the site current and the pin voltage

* supply and code 16 in normal operation through kit buffers
Vdd vdd 0 {vdd}
Vhigh high 0 {vdd}
Xb_trim0 0 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2
Xb_trim1 0 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2
Xb_trim2 0 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_2
Xb_trim3 0 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_2
Xb_trim4 high 0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_2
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

* gain at 10 uA into 0.6 V, the calibration's point
op
let gain_ref = i(vsenseout) / i(vsensein)
print gain_ref
set reference = "$&gain_ref"

* 10 to 20 uA against 0, 0.55 and 1.1 V on the pin
dc Iin 10u 20u 2.5u Vload 0 1.1 0.55
let change = 100 * (i(vsenseout) / i(vsensein) / $reference - 1)

* the largest change, signed
let highest = vecmax(change)
let lowest = vecmin(change)
let remirror_change_pct = highest
if abs(lowest) > abs(highest)
  let remirror_change_pct = lowest
end
print remirror_change_pct
.endc
.end
