cosim absolute image: a search deck that names the logic's image by an absolute path
.model firmax_cal_cosim d_cosim simulation="ivlng" sim_args=["/work/Firmax Path Check/firmax/build/rtl/firmax_cal.vvp"]
.end
