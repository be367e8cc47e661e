* gate follower of a given size in the gain circuit's place
.lib cornerMOSlv.lib mos_tt
.subckt follower_only vtune ctune
xfollow vtune ctune 0 vtune sg13_lv_pmos w={width} l={length} ng=1
.ends
vctune ctune 0 0.3
ifeed 0 gain_vtune 1u
xgain gain_vtune ctune follower_only
