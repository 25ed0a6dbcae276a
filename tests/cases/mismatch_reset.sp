mismatch kept across alterparam and reset within one sample
* ----------------------------------------------------------------------------------------------------
* mismatch_reset.sp: threshold shift of two devices before and after reset
* ----------------------------------------------------------------------------------------------------
.param vdd=1.2 gate=0.6
vdrain  drain 0 0.6
vgate   gate_node 0 {gate}
xfirst  drain gate_node 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsecond drain gate_node 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.control
set num_threads=1
op
echo "trial0 $&@n.xfirst.nsg13_lv_nmos[delvto] $&@n.xsecond.nsg13_lv_nmos[delvto]"
alterparam gate=0.7
reset
op
echo "trial1 $&@n.xfirst.nsg13_lv_nmos[delvto] $&@n.xsecond.nsg13_lv_nmos[delvto]"
alterparam gate=0.5
reset
op
echo "trial2 $&@n.xfirst.nsg13_lv_nmos[delvto] $&@n.xsecond.nsg13_lv_nmos[delvto]"
.endc
.end
