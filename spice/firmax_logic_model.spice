* firmax calibration logic for the model records

* The search of firmax_logic without its kit buffers, for decks of the
* Verilog-A model only. Its outputs drive the model's logic inputs straight
* from dac_bridge with 10 ns edges. Every deck that uses it defines the
* search's model itself, as for firmax_logic.

.subckt firmax_logic_model vdd vss clk rst_n en hold cmp refok trim0 trim1 trim2 trim3 trim4 sel_ref sel_cmp done calfail

* sense the inputs at mid-supply
ainputs [%vd(clk vss) %vd(rst_n vss) %vd(en vss) %vd(hold vss) %vd(cmp vss) %vd(refok vss)]
+ [dclk drst_n den dhold dcmp drefok] firmax_logic_model_sense
.model firmax_logic_model_sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n

* search in Icarus
acalibration [dclk drst_n den dhold dcmp drefok]
+ [dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 dsel_ref dsel_cmp ddone dcalfail] firmax_cal_cosim

* drive the outputs with 10 ns edges
aoutputs [dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 dsel_ref dsel_cmp ddone dcalfail]
+ [trim4 trim3 trim2 trim1 trim0 sel_ref sel_cmp done calfail] firmax_logic_model_drive
.model firmax_logic_model_drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10n t_fall=10n

.ends firmax_logic_model
