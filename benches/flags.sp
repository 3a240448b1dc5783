flags: winner flags with four equal sites and with one hot site
.include spice/wta_core.spice
.include spice/firmax_core.spice

* supply and fixed logic levels through kit buffers, code 16
Vdd vdd 0 {vdd}
Vhigh high 0 {vdd}
Xb_trim0 0 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2
Xb_trim1 0 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2
Xb_trim2 0 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_2
Xb_trim3 0 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_2
Xb_trim4 high 0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_2
Xb_sel_ref 0 0 0 vdd vdd sel_ref sky130_fd_sc_hd__buf_2
Xb_sel_cmp 0 0 0 vdd vdd sel_cmp sky130_fd_sc_hd__buf_2

* site currents through 1 Gohm and 0.5 pF, sensed at each pin
Isite1 0 src1 10u
Rsrc1 src1 0 1G
Csrc1 src1 0 0.5p
Vsense1 src1 site1 0
Isite2 0 src2 10u
Rsrc2 src2 0 1G
Csrc2 src2 0 0.5p
Vsense2 src2 site2 0
Isite3 0 src3 10u
Rsrc3 src3 0 1G
Csrc3 src3 0 0.5p
Vsense3 src3 site3 0
Isite4 0 src4 10u
Rsrc4 src4 0 1G
Csrc4 src4 0 0.5p
Vsense4 src4 site4 0

* reference and output load
Iref 0 srcref 10u
Rsrcref srcref 0 1G
Csrcref srcref 0 0.5p
Vsenseref srcref iref 0
Vsenseout iout load 0
Rload load bias 1k
Cload load 0 2p
Vload bias 0 0.6

Xdut vdd 0 site1 site2 site3 site4 iref iout trim0 trim1 trim2 trim3 trim4 sel_ref sel_cmp cmp
+ hot1 hot2 hot3 hot4 firmax_core

.control
set num_threads=1
option num_threads=1
save v(hot1) v(hot2) v(hot3) v(hot4) v(vdd)

* four equal sites: every switch conducts, so every flag is high
op
let threshold = v(vdd) / 2
set threshold = "$&threshold"
let flags_equal = (v(hot1) gt $threshold) + (v(hot2) gt $threshold) + (v(hot3) gt $threshold) + (v(hot4) gt $threshold)
print flags_equal

* site 4 at 12 uA: only its flag is high
alter isite4 dc = 12u
op
let flags_hot4 = (v(hot4) gt $threshold)
let flags_others = (v(hot1) gt $threshold) + (v(hot2) gt $threshold) + (v(hot3) gt $threshold)
print flags_hot4 flags_others
.endc
.end
