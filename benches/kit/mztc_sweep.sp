sg13_lv_nmos 2/4 um gate sweep at -40, 27 and 125 C for the ZTC point
.lib cornerMOSlv.lib mos_tt
vg g 0 0.4
vd d 0 0.6
xm d g 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1

.control
set num_threads=1

* SWEEPS
option temp=-40
dc vg 0.2 0.7 0.002
let id_cold = -i(vd)
let vgate = v(g)
option temp=27
dc vg 0.2 0.7 0.002
let id_room = -i(vd)
option temp=125
dc vg 0.2 0.7 0.002
let id_hot = -i(vd)

* CROSSING OF -40 C AND 125 C
let diff = dc1.id_cold - dc3.id_hot
let k = 0
while k < length(diff) - 1
  if diff[k] * diff[k + 1] le 0
    let frac = diff[k] / (diff[k] - diff[k + 1])
    let vg_crossing = dc1.vgate[k] + frac * (dc1.vgate[k + 1] - dc1.vgate[k])
    let id_crossing_ua = (dc2.id_room[k] + frac * (dc2.id_room[k + 1] - dc2.id_room[k])) * 1e6
    break
  end
  let k = k + 1
end
print vg_crossing id_crossing_ua
.endc
.end
