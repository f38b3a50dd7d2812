THUMP thresh_amp decision: the signal level at which its outputs cross, against the threshold
.param settle_level=1 trim_code=8 half=0

.include ../circuits/thresh_amp.sp
.include ../circuits/trim_dac.sp
.include ../circuits/discriminator.sp
.include ../circuits/bias_ref.sp
.include sg13g2_stdcell.spice

v_avdd avdd 0 {vdd}
v_dvdd dvdd 0 {dvdd}
.include static_pins.inc

* the thresh_amp with its next stage and its bias from the project's reference
xbias_ref idac ishaper ithresh idisc itrim iservo avdd 0 bias_ref
xthresh_amp shp shn vthp vthn outp outn ithresh avdd 0 thresh_amp
xtrim_dac outp outn trim3 trim2 trim1 trim0 half itrim avdd dvdd 0 trim_dac
xdiscriminator outp outn hit idisc avdd dvdd 0 discriminator
x_hit_load hit_buffered hit dvdd 0 sg13g2_buf_1

* the reference's other outputs into diodes like their blocks' inputs
xm_load_dac idac idac 0 0 sg13_hv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm_load_shaper ishaper ishaper 0 0 sg13_hv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm_load_servo iservo iservo 0 0 sg13_hv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* signal through the shaper's 21 kohm loads, common mode set by v_common
v_common common 0 1.09
v_signal signal 0 0
e_shp shp_source common signal 0 0.5
e_shn shn_source common signal 0 -0.5
r_shp shp_source shp 21k
r_shn shn_source shn 21k

* threshold lines at the same common mode, through 10 kohm for the threshold DAC's output (an estimate)
v_threshold threshold 0 0
e_thp vthp_source common threshold 0 0.5
e_thn vthn_source common threshold 0 -0.5
r_thp vthp_source vthp 10k
r_thn vthn_source vthn 10k

* The decision is read against the crossing at code 0 of the same common mode, where the channel
* calibrates, so the trim's half-step remainder counts only as far as it grows with the code. A sweep
* that finds no crossing sets the error to 1 V. The drain-node currents are read from the thresh_amp's
* devices by name, which holds while the thresh_amp is simulated from its schematic.
.control
save v(outp) v(outn) v(xthresh_amp.threshold_b)
save @n.xthresh_amp.xm_signal_a.nsg13_hv_nmos[ids] @n.xthresh_amp.xm_signal_b.nsg13_hv_nmos[ids]
save @n.xthresh_amp.xm_threshold_a.nsg13_hv_nmos[ids] @n.xthresh_amp.xm_threshold_b.nsg13_hv_nmos[ids]
save @n.xthresh_amp.xm_bleed_p.nsg13_hv_pmos[ids] @n.xthresh_amp.xm_bleed_n.nsg13_hv_pmos[ids]
save @n.xthresh_amp.xm_source_threshold_b.nsg13_hv_nmos[ids]
op
let output_cm_v = (v(outp) + v(outn)) / 2
print output_cm_v

* running results are kept in variables, since every sweep opens a new plot
set decision_error_mv = 0
set gain_min = 100
set gain_255_min = 100
set min_drain_ua = 100
set bleed_ua = 0
set sink_vds_min_v = 10
set sink_loss_pct = 0
foreach cm 1.09 0.97 1.23
  alter v_common dc = $cm

  * decision over the codes
  foreach code 0 64 128 192 255
    alter v_threshold dc = $code * 1m
    let low = $code * 1m - 30m
    let high = $code * 1m + 30m
    dc v_signal $&low $&high 2m
    let threshold = $code * 1m
    let difference = v(outp) - v(outn)
    let gain = (difference[16] - difference[14]) / 4m
    if difference[0] * difference[30] lt 0
      meas dc crossing when difference=0
    else
      let crossing = threshold + 1
    end
    let sink_current = @n.xthresh_amp.xm_source_threshold_b.nsg13_hv_nmos[ids]
    let sink_now = sink_current[15]
    if $code eq 0
      set crossing_zero = $&crossing
      set sink_zero = $&sink_now
      if gain lt $gain_min
        set gain_min = $&gain
      end
    end
    let error = abs(crossing - $crossing_zero - threshold) * 1000
    if error gt $decision_error_mv
      set decision_error_mv = $&error
    end
    if $code eq 255
      if gain lt $gain_255_min
        set gain_255_min = $&gain
      end
      let sink_vds = v(xthresh_amp.threshold_b)[15]
      let sink_loss = (1 - sink_now / $sink_zero) * 100
      if sink_vds lt $sink_vds_min_v
        set sink_vds_min_v = $&sink_vds
      end
      if sink_loss gt $sink_loss_pct
        set sink_loss_pct = $&sink_loss
      end
    end
  end

  * drain-node currents over the signal's range in both directions
  foreach code 0 255
    alter v_threshold dc = $code * 1m
    dc v_signal -0.9 0.9 20m
    let drain_n = @n.xthresh_amp.xm_signal_a.nsg13_hv_nmos[ids] + @n.xthresh_amp.xm_threshold_b.nsg13_hv_nmos[ids]
    let drain_p = @n.xthresh_amp.xm_signal_b.nsg13_hv_nmos[ids] + @n.xthresh_amp.xm_threshold_a.nsg13_hv_nmos[ids]
    let bleed_n = @n.xthresh_amp.xm_bleed_n.nsg13_hv_pmos[ids]
    let bleed_p = @n.xthresh_amp.xm_bleed_p.nsg13_hv_pmos[ids]
    let lowest = minimum(drain_n) * 1e6
    if minimum(drain_p) * 1e6 lt lowest
      let lowest = minimum(drain_p) * 1e6
    end
    if lowest lt $min_drain_ua
      set min_drain_ua = $&lowest
    end
    let bleed = maximum(bleed_n) * 1e6
    if maximum(bleed_p) * 1e6 gt bleed
      let bleed = maximum(bleed_p) * 1e6
    end
    if bleed gt $bleed_ua
      set bleed_ua = $&bleed
    end
  end
end

let decision_error_mv = $decision_error_mv
let gain_min = $gain_min
let gain_255_min = $gain_255_min
let min_drain_ua = $min_drain_ua
let bleed_ua = $bleed_ua
let bleed_margin_ua = min_drain_ua - bleed_ua
let sink_vds_min_v = $sink_vds_min_v
let sink_loss_pct = $sink_loss_pct
print decision_error_mv gain_min gain_255_min
print min_drain_ua bleed_ua bleed_margin_ua
print sink_vds_min_v sink_loss_pct
.endc
.end
