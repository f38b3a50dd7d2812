* THUMP bench fixture: the channel on its board, with the HIT load
* The deck sets what board.inc needs and drives cal, vthp, vthn, settle_n, trim3..trim0 and half

.include ../circuits/channel.sp
.include ../circuits/csa.sp
.include ../circuits/shaper.sp
.include ../circuits/servo.sp
.include ../circuits/thresh_amp.sp
.include ../circuits/discriminator.sp
.include ../circuits/trim_dac.sp
.include ../circuits/bias_dac.sp
.include ../circuits/bias_ref.sp
.include sg13g2_stdcell.spice

.include board.inc

* HIT load, one standard-cell input
x_hit_load hit_buffered hit dvdd 0 sg13g2_buf_1

x_channel in cal vthp vthn bias4 bias3 bias2 bias1 bias0 settle_n
+ trim3 trim2 trim1 trim0 half hit shp shn avdd dvdd 0 channel
