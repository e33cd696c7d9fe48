* The cells of bench ifamp_offset
* ifamp, extracted by Magic
