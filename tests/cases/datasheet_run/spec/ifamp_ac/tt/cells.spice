* The cells of bench ifamp_ac
* ifamp, extracted by Magic
* bias
