ota_op: ota_fc operating point, saturation margins and open-loop gain, fed by bias_gen
* signoff supplies the models, temperature, vdd and cells, as for every bench
.param vod=0  $ differential output held by the DC servo
.param signal=0.17 swing=0.24  $ largest stage output per side, and the range at 1.08 V (0.30 to 0.78 V)
.param cload=1.1p

* BIAS
vvdd vdd 0 {vdd}
xbias vdd 0 ib1 ib2 ib3 ib4 vcmi vcmo bias_gen
xload2 ib2 ib2 vdd vdd sg13_lv_pmos w=30u l=2u ng=6
xload3 ib3 ib3 vdd vdd sg13_lv_pmos w=30u l=2u ng=6
xload4 ib4 ib4 vdd vdd sg13_lv_pmos w=30u l=2u ng=6
cw_vcmi vcmi 0 50f
cw_vcmo vcmo 0 50f

* AMPLIFIER
* CMFB in its sensing phase
vph1 ph1 0 0
vph2 ph2 0 {vdd}
xota vdd 0 inp inn outp outn ib1 vcmo ph1 ph2 ota_fc
cloadp outp 0 {cload}
cloadn outn 0 {cload}

* DC SERVO
* The inputs are fed through 1 TH from VCMI less the output error, so the loop holds the operating
* point at DC and is open at every analysed frequency. The AC test signal comes in through 1 F.
bservo_p servo_p 0 v=v(vcmi) - 0.5*(v(outp) - v(outn) - vod)
bservo_n servo_n 0 v=v(vcmi) + 0.5*(v(outp) - v(outn) - vod)
lservo_p servo_p inp 1e12
lservo_n servo_n inn 1e12
vtest test 0 dc 0 ac 1
etest_n test_n 0 test 0 -1
ctest_p test inp 1
ctest_n test_n inn 1

* CMFB HOLD
* cmc is fed through 1 TH from the level its switched capacitors settle to
bcm cm_level 0 v=0.5*(v(outp) + v(outn)) - v(vcmo) + v(xota.vbn)
lcm cm_level xota.cmc 1e12

.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(inp)=0.25 v(inn)=0.25
.csparam signal_v={signal} swing_v={swing}

.control
set num_threads=1
let gain_signal = 1000
let gain_swing = 1000

* OPERATING POINT
* A transient operating point (the fallback when stepping fails) leaves the 1 TH inductors without
* current, so the point is only taken when none of them has more than 1 mV across it.
op
let hold_error = abs(v(servo_p) - v(inp)) + abs(v(servo_n) - v(inn)) + abs(v(cm_level) - v(xota.cmc))
if hold_error > 1m
  echo ota_op: no DC operating point, holds off by $&hold_error V
  quit 1
end
let tail_ua = @n.xota.xmt.nsg13_lv_pmos[ids]*1e6
let gm_pair_ms = @n.xota.xm1.nsg13_lv_pmos[gm]*1e3
let out_cm = 0.5*(v(outp) + v(outn))
let fold = v(xota.fn)
let load_drain = v(vdd) - v(xota.sp)
echo tail_ua = $&tail_ua
echo gm_pair_ms = $&gm_pair_ms
echo out_cm_v = $&out_cm
echo fold_v = $&fold
echo load_vsd_v = $&load_drain

* SATURATION MARGINS
* vsat is the model's Vds less its Vdsat, so it is the margin itself
let margin_xm3_mv = @n.xota.xm3.nsg13_lv_nmos[vsat]*1e3
let margin_xm4_mv = @n.xota.xm4.nsg13_lv_nmos[vsat]*1e3
let margin_xm3c_mv = @n.xota.xm3c.nsg13_lv_nmos[vsat]*1e3
let margin_xm4c_mv = @n.xota.xm4c.nsg13_lv_nmos[vsat]*1e3
let margin_xm5_mv = @n.xota.xm5.nsg13_lv_nmos[vsat]*1e3
let margin_xm6_mv = @n.xota.xm6.nsg13_lv_nmos[vsat]*1e3
let margin_xmnb_mv = @n.xota.xmnb.nsg13_lv_nmos[vsat]*1e3
let margin_xmns_mv = @n.xota.xmns.nsg13_lv_nmos[vsat]*1e3
let margin_xmln_mv = @n.xota.xmln.nsg13_lv_nmos[vsat]*1e3
let margin_xmlp_mv = @n.xota.xmlp.nsg13_lv_nmos[vsat]*1e3
let margin_xmt_mv = @n.xota.xmt.nsg13_lv_pmos[vsat]*1e3
let margin_xm1_mv = @n.xota.xm1.nsg13_lv_pmos[vsat]*1e3
let margin_xm2_mv = @n.xota.xm2.nsg13_lv_pmos[vsat]*1e3
let margin_xm7_mv = @n.xota.xm7.nsg13_lv_pmos[vsat]*1e3
let margin_xm8_mv = @n.xota.xm8.nsg13_lv_pmos[vsat]*1e3
let margin_xm9_mv = @n.xota.xm9.nsg13_lv_pmos[vsat]*1e3
let margin_xm10_mv = @n.xota.xm10.nsg13_lv_pmos[vsat]*1e3
let margin_xmib_mv = @n.xota.xmib.nsg13_lv_pmos[vsat]*1e3
let margin_xmpn_mv = @n.xota.xmpn.nsg13_lv_pmos[vsat]*1e3
let margin_xmpd_mv = @n.xota.xmpd.nsg13_lv_pmos[vsat]*1e3
let margin_xmbt_mv = @n.xota.xmbt.nsg13_lv_pmos[vsat]*1e3
let margin_xmbr_mv = @n.xota.xmbr.nsg13_lv_pmos[vsat]*1e3
let margin_xmbn_mv = @n.xota.xmbn.nsg13_lv_pmos[vsat]*1e3
let margin_xmbp_mv = @n.xota.xmbp.nsg13_lv_pmos[vsat]*1e3
print margin_xm3_mv margin_xm4_mv margin_xm3c_mv margin_xm4c_mv margin_xm5_mv margin_xm6_mv margin_xmnb_mv margin_xmns_mv margin_xmln_mv margin_xmlp_mv
print margin_xmt_mv margin_xm1_mv margin_xm2_mv margin_xm7_mv margin_xm8_mv margin_xm9_mv margin_xm10_mv margin_xmib_mv margin_xmpn_mv margin_xmpd_mv margin_xmbt_mv margin_xmbr_mv margin_xmbn_mv margin_xmbp_mv
* worst of the current sources (sinks, loads, tail and the bias mirrors)
let source_margin = margin_xm3_mv
let source_margin = min(source_margin, margin_xm4_mv)
let source_margin = min(source_margin, margin_xm3c_mv)
let source_margin = min(source_margin, margin_xm4c_mv)
let source_margin = min(source_margin, margin_xm9_mv)
let source_margin = min(source_margin, margin_xm10_mv)
let source_margin = min(source_margin, margin_xmt_mv)
let source_margin = min(source_margin, margin_xmpn_mv)
let source_margin = min(source_margin, margin_xmns_mv)
let source_margin = min(source_margin, margin_xmbt_mv)
let source_margin = min(source_margin, margin_xmln_mv)
let source_margin = min(source_margin, margin_xmlp_mv)
echo source_margin_mv = $&source_margin

* OPEN-LOOP GAIN
ac dec 20 1 10g
let gain = (v(outp) - v(outn))/(v(inp) - v(inn))
let gain_mag = mag(gain)
let gain_db_curve = db(gain)
let dc_gain = gain_db_curve[0]
meas ac unity_hz when gain_mag=1
let unity_mhz = unity_hz/1e6
let phase_at_unity = 0
meas ac phase_at_unity find vp(gain) at=$&unity_hz
let phase_deg = 180/pi*phase_at_unity
echo gain_db = $&dc_gain
echo unity_mhz = $&unity_mhz
echo phase_at_unity_deg = $&phase_deg

* GAIN ACROSS THE OUTPUT RANGE
* worst of both signs, with each output signal_v (then swing_v) away from VCMO
foreach side 1 -1
  let held = 2*signal_v*$side
  alterparam vod = $&held
  reset
  ac dec 20 1 10
  let edge_gain = db((v(outp) - v(outn))/(v(inp) - v(inn)))
  let gain_signal[0] = min(gain_signal, edge_gain[0])
  let held = 2*swing_v*$side
  alterparam vod = $&held
  reset
  ac dec 20 1 10
  let edge_gain = db((v(outp) - v(outn))/(v(inp) - v(inn)))
  let gain_swing[0] = min(gain_swing, edge_gain[0])
end
echo gain_signal_db = $&gain_signal
echo gain_swing_db = $&gain_swing
.endc
.end
