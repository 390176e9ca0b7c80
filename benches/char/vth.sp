sg13_lv long-channel threshold at ss_cold (ss, -40 C), constant-current method
* Run from the project root with `make vth`; the kit's .spiceinit must be beside the deck.
.lib cornerMOSlv.lib mos_ss
.temp -40
.param len=1u
vg g 0 0.5
vd d 0 0.05
vdp dp 0 -0.05
vgp gp 0 -0.5
xn d g 0 0 sg13_lv_nmos w=1u l={len}
xp dp gp 0 0 sg13_lv_pmos w=1u l={len}
.control
set num_threads=1
foreach length 0.13u 0.3u 0.5u 1u 2u
  alterparam len=$length
  reset
  * threshold where the drain current is 100 nA times W/L, at |Vds| = 50 mV
  let target = 1e-7*1e-6/$length
  dc vg 0 1.08 2m
  let idn = -i(vd)
  meas dc vtn find v(g) when idn=target
  dc vgp 0 -1.08 -2m
  let idp = i(vdp)
  meas dc vtp find v(gp) when idp=target
  echo "l = $length"
end
.endc
.end
