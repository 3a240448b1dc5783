allstep: all four sites stepped together from 10 to 20 uA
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
Isite1 0 src1 pwl(0 10u 1u 10u 1.01u 20u)
Rsrc1 src1 0 1G
Csrc1 src1 0 0.5p
Vsense1 src1 site1 0
Isite2 0 src2 pwl(0 10u 1u 10u 1.01u 20u)
Rsrc2 src2 0 1G
Csrc2 src2 0 0.5p
Vsense2 src2 site2 0
Isite3 0 src3 pwl(0 10u 1u 10u 1.01u 20u)
Rsrc3 src3 0 1G
Csrc3 src3 0 0.5p
Vsense3 src3 site3 0
Isite4 0 src4 pwl(0 10u 1u 10u 1.01u 20u)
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

Xdut vdd 0 site1 site2 site3 site4 iref iout trim0 trim1 trim2 trim3 trim4 sel_ref sel_cmp cmp refok
+ hot1 hot2 hot3 hot4 firmax_core

.control
set num_threads=1
option num_threads=1
save i(vsenseout)

* step every site at 1 us
tran 2n 3u
wrdata allstep.txt i(vsenseout)
.endc
.end
