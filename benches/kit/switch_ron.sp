sg13_lv_nmos trim switch on-resistance and off leakage
.lib cornerMOSlv.lib mos_ff
vg g 0 1.08
vd d 0 0.2
vs s 0 0.19
vz z 0 0
vl l 0 0.14
xon d g s 0 sg13_lv_nmos w=20u l=0.13u ng=4 m=1
xoff l z 0 0 sg13_lv_nmos w=20u l=0.13u ng=4 m=1

.control
set num_threads=1
foreach t -40 27 125
  option temp=$t
  op
  let ron_ohm = 0.01 / -i(vd)
  let ioff_na = -i(vl) * 1e9
  echo temp $t
  print ron_ohm ioff_na
end
.endc
.end
