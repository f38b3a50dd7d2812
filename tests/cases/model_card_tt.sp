* model card in the form the model bench writes, with a few of the model's parameters
.param enc_electrons=752
.param gain_mv_fc=54.6
.model thump thump_channel charge_gain=1.8e12 tau_decay=110n
+ trim_step=5.2m logic_supply=1.2 ; the rest from the model's defaults
