* The cells of bench pulse
* csa, extracted by Magic
.subckt csa IN CAL OUT IBIAS SETTLE_N AVDD VSS
X0 IN OUT cap_cmim l=8.165u w=8.165u
.ends

* sg13g2_buf_1
.subckt sg13g2_buf_1 X A VDD VSS
.ends

* bias_ref
.subckt bias_ref IDAC ISHAPER ITHRESH IDISC ITRIM ISERVO AVDD VSS
.ends
