cosim root image: a deck that names the image from the checkout, which signoff makes absolute
.model firmax_cal_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/firmax_cal.vvp"]
.end
