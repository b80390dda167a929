fogwake model, operating point of the leaf blocks' schematics
.include header.spice
.include cells.spice
.include core_schematic.spice
.include $ROOT/tb/lib/board.spice
.include $ROOT/tb/lib/digital_io.spice

* SUPPLIES
vdd vdd 0 {vdd}
vdig vdd_dig 0 {vdd_dig}

* SOURCE, CORE AND LOAD
rs port 0 50
xboard port rf_in rf_src 0 lna_board
xdut vdd 0 rf_in rf_src rf_out en fc lp core_schematic
xload rf_out 0 mixer_load

* CONTROL PINS
ven en_pad 0 {vdd_dig}
xen en_pad en vdd_dig 0 dig_buffer
vfc fc_pad 0 0
xfc fc_pad fc vdd_dig 0 dig_buffer
* lp is high only where a row sets low_power = 1
.param low_power = 0
vlp lp_pad 0 {low_power*vdd_dig}
xlp lp_pad lp vdd_dig 0 dig_buffer

.control
op
foreach device xdut.xinput.xm1 xdut.xinput.xm2 xdut.xgain.xm3 xdut.xfollow.xm4 xdut.xfollow.xm5 xload.xrep.xmi xload.xrep.xmq
  foreach parameter gm gds gmbs cgs cgd cgb cgso cgdo cgbo capbd capbs id vgs vds vbs
    let value = @m.{$device}.msky130_fd_pr__nfet_01v8[{$parameter}]
    echo "device $device $parameter $&value"
  end
end
foreach device xdut.xbias.xpb1 xdut.xbias.xpb2 xdut.xbias.xpbf
  let value = @m.{$device}.msky130_fd_pr__pfet_01v8[id]
  echo "branch $device $&value"
end
foreach capacitor xdut.xinput.xcdc1 xdut.xinput.xcdc2 xdut.xinput.xcdc3 xdut.xinput.xcdc4 xdut.xinput.xcex xdut.xgain.xcc2a xdut.xgain.xcc2b xdut.xfollow.xccf xdut.xcrf1 xdut.xcrf2 xdut.xcrf3 xdut.xcrf4 xdut.xcrf5 xdut.xcrf6 xdut.xcrf7 xdut.xcrf8 xdut.xcrf9 xdut.xcrf10 xdut.xcrf11 xdut.xcrf12 xdut.xcrf13 xdut.xcrf14 xdut.xcrf15 xdut.xcrf16 xdut.xcrf17 xdut.xcrf18 xdut.xcrf19 xdut.xcrf20
  let value = @c.{$capacitor}.c1[capacitance]
  echo "capacitor $capacitor $&value"
end
foreach node xdut.g1 xdut.out1 xdut.g2 xdut.xgain.s3 xdut.out2 xdut.gf rf_out rf_src vdd xdut.vdd_rf
  let value = v({$node})
  echo "node $node $&value"
end
.endc
.end
