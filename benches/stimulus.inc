* One charge step into CAL and a fixed threshold
* The deck sets cal_ac, qinj_fc, tinj and vth

* injection, a real edge through 50 ohm into CAL (Ccal = 100 fF, so 10 mV a fC)
v_cal cal_drive 0 dc 0 ac {cal_ac} pwl(0 0 {tinj} 0 {tinj + 1n} {qinj_fc * 10m})
r_cal cal_drive cal 50

* threshold from the shared DAC, common mode 1.0 V
v_thp vthp 0 {1.0 + vth / 2}
v_thn vthn 0 {1.0 - vth / 2}

