// pins of the drawn channel macro, for a chip's netlist; the macro is analog and has no behaviour here
module cuspa_channel (
    inout  VDD,
    inout  VSS,
    inout  VCM,
    inout  VDUMP,
    inout  VREF,
    inout  IREF,
    input  CLK,
    inout  IN,
    inout  VINT,
    input  DAC_EN,
    input  INT_RST,
    output PD,
    input  RANGE_HI
);
endmodule
