fogwake operating point for bring-up, branch currents and bias nodes
.include header.spice
.include mode.spice
.include cells.spice
.include $ROOT/tb/lib/board.spice
.include $ROOT/tb/lib/digital_io.spice

* SUPPLIES
vdd vdd 0 {vdd}
vdig vdd_dig 0 {vdd_dig}

* SOURCE, CORE AND LOAD
vs src 0 0
rs src port 50
xboard port rf_in rf_src 0 lna_board
xdut vdd 0 rf_in rf_src rf_out en fc lp fogwake_core
xload rf_out 0 mixer_load

* CONTROL PINS
ven en_pad 0 {vdd_dig}
xen en_pad en vdd_dig 0 dig_buffer
vfc fc_pad 0 0
xfc fc_pad fc vdd_dig 0 dig_buffer
vlp lp_pad 0 {low_power*vdd_dig}
xlp lp_pad lp vdd_dig 0 dig_buffer

.control
op
let idd = -i(vdd)
echo "supply idd $&idd"
* The bench writes the two lists below from the core it simulates
foreach node $NODES
  let value = v({$node})
  echo "node $node $&value"
end
foreach device $DEVICES
  foreach parameter id vds vdsat
    let value = @m.{$device}.msky130_fd_pr__nfet_01v8[{$parameter}]
    echo "device $device $parameter $&value"
  end
end
.endc
.end
