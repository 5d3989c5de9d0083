// Stebra band decode

module stebra_ctrl (
    input  logic band,
    output logic band0_on
);

  // Select the band-0 branches of both matching networks
  assign band0_on = ~band;

endmodule
