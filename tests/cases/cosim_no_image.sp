cosim no image: a search deck whose d_cosim model has no sim_args
.model firmax_cal_cosim d_cosim simulation="ivlng"
.end
