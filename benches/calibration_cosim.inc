* calibration logic in Icarus through d_cosim, wired into the deck
* The deck supplies the parameter dvdd and the nets clk, rst_n and hit_buffered (the standard cell that
* loads HIT), and gets trim3 to trim0 and half through standard cells, and done. Only one instance per
* deck: libvvp holds a single simulation, so this file places it.

.subckt calibration_cosim clk rst_n hit trim3 trim2 trim1 trim0 half done dvdd vss

* logic inputs
acal_in [%vd(clk vss) %vd(rst_n vss) %vd(hit vss)] [clk_d rst_n_d hit_d] calibration_in
.model calibration_in adc_bridge in_low={dvdd/2} in_high={dvdd/2} rise_delay=100p fall_delay=100p

* logic
acal_logic [clk_d rst_n_d hit_d] [trim3_d trim2_d trim1_d trim0_d half_d done_d] calibration_logic
.model calibration_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/calibration.vvp"] delay=300p

* logic outputs
acal_out [trim3_d trim2_d trim1_d trim0_d half_d done_d]
+ [%vd(trim3 vss) %vd(trim2 vss) %vd(trim1 vss) %vd(trim0 vss) %vd(half vss) %vd(done vss)] calibration_out
.model calibration_out dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd/2} input_load=1f t_rise=300p t_fall=300p

.ends calibration_cosim

* logic, fed by the standard cell that loads HIT
x_logic clk rst_n hit_buffered trim3_logic trim2_logic trim1_logic trim0_logic half_logic done dvdd 0
+ calibration_cosim

* logic outputs through standard cells
x_trim3 trim3 trim3_logic dvdd 0 sg13g2_buf_1
x_trim2 trim2 trim2_logic dvdd 0 sg13g2_buf_1
x_trim1 trim1 trim1_logic dvdd 0 sg13g2_buf_1
x_trim0 trim0 trim0_logic dvdd 0 sg13g2_buf_1
x_half half half_logic dvdd 0 sg13g2_buf_1
