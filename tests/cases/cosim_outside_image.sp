cosim outside image: a search deck that names the logic's image outside its run folder
.model firmax_cal_cosim d_cosim simulation="ivlng" sim_args=["../../build/rtl/firmax_cal.vvp"]
.end
