fogwake model, channel noise, gd0, gm slope and admittances of the signal devices at their operating points
.include header.spice
.include device_values.spice

* ONE DEVICE AT ITS BIAS
* The drain is held through a choke and sees a noiseless 1 ohm through a large capacitor, so the
* noise voltage across that resistor is the channel noise current in A/sqrt(Hz)
.subckt channel_noise sense vgs=0 vds=0 vbs=0 w=1 l=0.15 nf=1 ad=0 as=0 pd=0 ps=0
vgate g 0 {vgs}
vbody b 0 {vbs}
vdrain supply 0 {vds}
lchoke supply d 1
cblock d sense 1
rsense sense 0 1 noisy=0
xdev d g 0 b sky130_fd_pr__nfet_01v8 w={w} l={l} nf={nf} ad={ad} as={as} pd={pd} ps={ps}
.ends channel_noise

* The same device at zero drain-source voltage (gd0), and with 10 mV more gate drive (gm slope)
.subckt channel_dc vgs=0 vds=0 vbs=0 w=1 l=0.15 nf=1 ad=0 as=0 pd=0 ps=0
vgate g 0 {vgs}
vbody b 0 {vbs}
vdrain d 0 {vds}
xdev d g 0 b sky130_fd_pr__nfet_01v8 w={w} l={l} nf={nf} ad={ad} as={as} pd={pd} ps={ps}
.ends channel_dc

* The same device with 1 V of signal on one terminal and the others held, for its admittances
.subckt channel_y vgs=0 vds=0 vbs=0 w=1 l=0.15 nf=1 ad=0 as=0 pd=0 ps=0 gate=0 drain=0 source=0
vgate g 0 dc {vgs} ac {gate}
vdrain d 0 dc {vds} ac {drain}
vsource s 0 dc 0 ac {source}
vbody b 0 {vbs}
xdev d g s b sky130_fd_pr__nfet_01v8 w={w} l={l} nf={nf} ad={ad} as={as} pd={pd} ps={ps}
.ends channel_y

.param step=10m
xnoise_m1 sense_m1 channel_noise vgs={m1_vgs} vds={m1_vds} vbs={m1_vbs} w={m1_w} l={m1_l} nf={m1_nf} ad={m1_ad} as={m1_as} pd={m1_pd} ps={m1_ps}
xgd0_m1 channel_dc vgs={m1_vgs} vds=0 vbs={m1_vbs} w={m1_w} l={m1_l} nf={m1_nf} ad={m1_ad} as={m1_as} pd={m1_pd} ps={m1_ps}
xstep_m1 channel_dc vgs={m1_vgs + step} vds={m1_vds} vbs={m1_vbs} w={m1_w} l={m1_l} nf={m1_nf} ad={m1_ad} as={m1_as} pd={m1_pd} ps={m1_ps}
xnoise_m2 sense_m2 channel_noise vgs={m2_vgs} vds={m2_vds} vbs={m2_vbs} w={m2_w} l={m2_l} nf={m2_nf} ad={m2_ad} as={m2_as} pd={m2_pd} ps={m2_ps}
xgd0_m2 channel_dc vgs={m2_vgs} vds=0 vbs={m2_vbs} w={m2_w} l={m2_l} nf={m2_nf} ad={m2_ad} as={m2_as} pd={m2_pd} ps={m2_ps}
xstep_m2 channel_dc vgs={m2_vgs + step} vds={m2_vds} vbs={m2_vbs} w={m2_w} l={m2_l} nf={m2_nf} ad={m2_ad} as={m2_as} pd={m2_pd} ps={m2_ps}
xnoise_m3 sense_m3 channel_noise vgs={m3_vgs} vds={m3_vds} vbs={m3_vbs} w={m3_w} l={m3_l} nf={m3_nf} ad={m3_ad} as={m3_as} pd={m3_pd} ps={m3_ps}
xgd0_m3 channel_dc vgs={m3_vgs} vds=0 vbs={m3_vbs} w={m3_w} l={m3_l} nf={m3_nf} ad={m3_ad} as={m3_as} pd={m3_pd} ps={m3_ps}
xstep_m3 channel_dc vgs={m3_vgs + step} vds={m3_vds} vbs={m3_vbs} w={m3_w} l={m3_l} nf={m3_nf} ad={m3_ad} as={m3_as} pd={m3_pd} ps={m3_ps}
xnoise_m4 sense_m4 channel_noise vgs={m4_vgs} vds={m4_vds} vbs={m4_vbs} w={m4_w} l={m4_l} nf={m4_nf} ad={m4_ad} as={m4_as} pd={m4_pd} ps={m4_ps}
xgd0_m4 channel_dc vgs={m4_vgs} vds=0 vbs={m4_vbs} w={m4_w} l={m4_l} nf={m4_nf} ad={m4_ad} as={m4_as} pd={m4_pd} ps={m4_ps}
xstep_m4 channel_dc vgs={m4_vgs + step} vds={m4_vds} vbs={m4_vbs} w={m4_w} l={m4_l} nf={m4_nf} ad={m4_ad} as={m4_as} pd={m4_pd} ps={m4_ps}
xnoise_m5 sense_m5 channel_noise vgs={m5_vgs} vds={m5_vds} vbs={m5_vbs} w={m5_w} l={m5_l} nf={m5_nf} ad={m5_ad} as={m5_as} pd={m5_pd} ps={m5_ps}
xgd0_m5 channel_dc vgs={m5_vgs} vds=0 vbs={m5_vbs} w={m5_w} l={m5_l} nf={m5_nf} ad={m5_ad} as={m5_as} pd={m5_pd} ps={m5_ps}
xstep_m5 channel_dc vgs={m5_vgs + step} vds={m5_vds} vbs={m5_vbs} w={m5_w} l={m5_l} nf={m5_nf} ad={m5_ad} as={m5_as} pd={m5_pd} ps={m5_ps}
xy_m1_g channel_y gate=1 vgs={m1_vgs} vds={m1_vds} vbs={m1_vbs} w={m1_w} l={m1_l} nf={m1_nf} ad={m1_ad} as={m1_as} pd={m1_pd} ps={m1_ps}
xy_m1_d channel_y drain=1 vgs={m1_vgs} vds={m1_vds} vbs={m1_vbs} w={m1_w} l={m1_l} nf={m1_nf} ad={m1_ad} as={m1_as} pd={m1_pd} ps={m1_ps}
xy_m1_s channel_y source=1 vgs={m1_vgs} vds={m1_vds} vbs={m1_vbs} w={m1_w} l={m1_l} nf={m1_nf} ad={m1_ad} as={m1_as} pd={m1_pd} ps={m1_ps}
xy_m2_g channel_y gate=1 vgs={m2_vgs} vds={m2_vds} vbs={m2_vbs} w={m2_w} l={m2_l} nf={m2_nf} ad={m2_ad} as={m2_as} pd={m2_pd} ps={m2_ps}
xy_m2_d channel_y drain=1 vgs={m2_vgs} vds={m2_vds} vbs={m2_vbs} w={m2_w} l={m2_l} nf={m2_nf} ad={m2_ad} as={m2_as} pd={m2_pd} ps={m2_ps}
xy_m2_s channel_y source=1 vgs={m2_vgs} vds={m2_vds} vbs={m2_vbs} w={m2_w} l={m2_l} nf={m2_nf} ad={m2_ad} as={m2_as} pd={m2_pd} ps={m2_ps}
xy_m3_g channel_y gate=1 vgs={m3_vgs} vds={m3_vds} vbs={m3_vbs} w={m3_w} l={m3_l} nf={m3_nf} ad={m3_ad} as={m3_as} pd={m3_pd} ps={m3_ps}
xy_m3_d channel_y drain=1 vgs={m3_vgs} vds={m3_vds} vbs={m3_vbs} w={m3_w} l={m3_l} nf={m3_nf} ad={m3_ad} as={m3_as} pd={m3_pd} ps={m3_ps}
xy_m3_s channel_y source=1 vgs={m3_vgs} vds={m3_vds} vbs={m3_vbs} w={m3_w} l={m3_l} nf={m3_nf} ad={m3_ad} as={m3_as} pd={m3_pd} ps={m3_ps}
vdrive drive 0 dc 0 ac 1

.control
op
foreach device m1 m2 m3 m4 m5
  let gd0 = @m.xgd0_{$device}.xdev.msky130_fd_pr__nfet_01v8[gds]
  let gm_step = @m.xstep_{$device}.xdev.msky130_fd_pr__nfet_01v8[gm]
  let gm = @m.xnoise_{$device}.xdev.msky130_fd_pr__nfet_01v8[gm]
  echo "dc $device gd0 $&gd0"
  echo "dc $device gm $&gm"
  echo "dc $device gm_step $&gm_step"
end
foreach device m1 m2 m3 m4 m5
  noise v(sense_{$device}) vdrive lin 1 921meg 921meg
  let density = onoise_spectrum
  echo "noise $device $&density"
end
set wr_singlescale
set wr_vecnames
option numdgt=12
ac lin 52 915meg 927.75meg
* Current into each terminal, by device, driven terminal and receiving terminal
foreach device m1 m2 m3
  foreach driven g d s
    let {$device}_{$driven}_g_re = -real(i(v.xy_{$device}_{$driven}.vgate))
    let {$device}_{$driven}_g_im = -imag(i(v.xy_{$device}_{$driven}.vgate))
    let {$device}_{$driven}_d_re = -real(i(v.xy_{$device}_{$driven}.vdrain))
    let {$device}_{$driven}_d_im = -imag(i(v.xy_{$device}_{$driven}.vdrain))
    let {$device}_{$driven}_s_re = -real(i(v.xy_{$device}_{$driven}.vsource))
    let {$device}_{$driven}_s_im = -imag(i(v.xy_{$device}_{$driven}.vsource))
  end
end
wrdata device_admittance.txt m1_g_g_re m1_g_g_im m1_g_d_re m1_g_d_im m1_g_s_re m1_g_s_im m1_d_g_re m1_d_g_im m1_d_d_re m1_d_d_im m1_d_s_re m1_d_s_im m1_s_g_re m1_s_g_im m1_s_d_re m1_s_d_im m1_s_s_re m1_s_s_im m2_g_g_re m2_g_g_im m2_g_d_re m2_g_d_im m2_g_s_re m2_g_s_im m2_d_g_re m2_d_g_im m2_d_d_re m2_d_d_im m2_d_s_re m2_d_s_im m2_s_g_re m2_s_g_im m2_s_d_re m2_s_d_im m2_s_s_re m2_s_s_im m3_g_g_re m3_g_g_im m3_g_d_re m3_g_d_im m3_g_s_re m3_g_s_im m3_d_g_re m3_d_g_im m3_d_d_re m3_d_d_im m3_d_s_re m3_d_s_im m3_s_g_re m3_s_g_im m3_s_d_re m3_s_d_im m3_s_s_re m3_s_s_im
.endc
.end
