* THUMP channel, analog top

.subckt channel IN CAL VTHP VTHN BIAS4 BIAS3 BIAS2 BIAS1 BIAS0 SETTLE_N
+ TRIM3 TRIM2 TRIM1 TRIM0 HALF HIT SHP SHN AVDD DVDD VSS

xbias_ref idac ishaper ithresh idisc itrim iservo AVDD VSS bias_ref
xbias_dac icsa BIAS4 BIAS3 BIAS2 BIAS1 BIAS0 idac AVDD VSS bias_dac

xcsa IN CAL csa_out icsa SETTLE_N AVDD VSS csa
xshaper csa_out SHP SHN ishaper SETTLE_N servo_a servo_b servo_mid AVDD VSS shaper
xservo SHP SHN servo_a servo_b servo_mid iservo SETTLE_N AVDD VSS servo
xthresh_amp SHP SHN VTHP VTHN disc_p disc_n ithresh AVDD VSS thresh_amp
xtrim_dac disc_p disc_n TRIM3 TRIM2 TRIM1 TRIM0 HALF itrim AVDD DVDD VSS trim_dac
xdiscriminator disc_p disc_n HIT idisc AVDD DVDD VSS discriminator

* wire load estimate
c_wire_csa_out csa_out VSS 20f
c_wire_shp SHP VSS 30f
c_wire_shn SHN VSS 30f
c_wire_disc_p disc_p VSS 20f
c_wire_disc_n disc_n VSS 20f

.ends channel
