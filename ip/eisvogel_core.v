// eisvogel_core: the drawn core of the 2.4 GHz LNA, as an SoC netlist instantiates it.
// The analog pins are inout, and Lg (rfdc to gate), L3 (stage1 to inter) and Ld (vdd to tank) sit
// outside the macro. en is high for on, and b3 to b0 hold the trimmed bias code.

(* blackbox *)
module eisvogel_core (
    inout  wire rfin,
    inout  wire rfdc,
    inout  wire gate,
    inout  wire stage1,
    inout  wire inter,
    inout  wire tank,
    inout  wire out,
    inout  wire iref,
    input  wire en,
    input  wire b3,
    input  wire b2,
    input  wire b1,
    input  wire b0,
    inout  wire vdd,
    inout  wire vss
);
endmodule
