sg13_lv_nmos W/L 2/4 um, tt: ID, gm and bulk current against VG from -40 to 125 C
.lib cornerMOSlv.lib mos_tt

vd d 0 0.6
vg g 0 0
vb b 0 0
xm d g 0 b sg13_lv_nmos w=2u l=4u ng=1 m=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(g) i(vd) @n.xm.nsg13_lv_nmos[gm] i(vb)

* sweep each temperature
foreach t -40 -25 -10 5 20 27 35 50 65 80 95 110 125
  option temp=$t
  dc vg -0.4 1.2 0.002
  wrdata nmos_2x4_tt_t$t v(g) i(vd) @n.xm.nsg13_lv_nmos[gm] i(vb)
end
.endc
.end
