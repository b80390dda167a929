// Blackbox of the drawn amplifier core, with its supply pins, for the SoC netlist.
`timescale 1ns / 1ps

(* blackbox *)
module fogwake_core (
    inout  vdd,
    inout  vss,
    input  rf_in,
    inout  rf_src,
    output rf_out,
    input  en,
    input  fc,
    input  lp
);
endmodule
