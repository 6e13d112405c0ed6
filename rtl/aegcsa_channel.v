// aegcsa_channel, analog hard macro: port view for chip-level netlists
(* blackbox *)
module aegcsa_channel (
    inout  wire VDD,
    inout  wire VSS,
    input  wire IREF,
    input  wire IN,
    output wire OUT,
    output wire FAR,
    input  wire BUF_EN,
    input  wire INJ0,
    input  wire INJ1,
    input  wire INJ2,
    input  wire INJ3,
    input  wire GAIN_LO,
    output wire VCM,
    output wire VRF,
    output wire IBSH,
    output wire IBPK
);
endmodule
