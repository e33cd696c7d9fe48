bias reference operating point
* ==============================================================================
* bias_op.sp           bias block operating point
* ==============================================================================


vdd vdd 0 {vdd}
ib  vdd ibias 10u
xb  vdd 0 ibias nb_mix nb_if nb_det pb_slc vg_ref vcm vb_det bias

.control
set num_threads=1
op
echo "nb_if_v = $&v(nb_if)"
echo "nb_mix_v = $&v(nb_mix)"
echo "nb_det_v = $&v(nb_det)"
echo "pb_slc_v = $&v(pb_slc)"
echo "vg_ref_v = $&v(vg_ref)"
echo "vcm_v = $&v(vcm)"
echo "vb_det_v = $&v(vb_det)"
let icore = (-i(vdd) - 10u)*1e6
echo "idd_ua = $&icore"
.endc
.end
