// Power-good synchroniser that holds the logic input off until release.
module sequencer (
  input  logic clk,
  input  logic pg,
  input  logic in,
  output logic ready,
  output logic gated_n
);

  logic armed;

  // SYNCHRONISER
  always_ff @(posedge clk or negedge pg)
    if (!pg) begin
      armed <= 1'b0;
      ready <= 1'b0;
    end else begin
      armed <= 1'b1;
      ready <= armed;
    end

  // INPUT GATE
  // Instantiated by name so that synthesis can neither restructure nor buffer the path from in.
  sky130_fd_sc_hd__nand2_2 input_gate (
    .A(in),
    .B(ready),
    .Y(gated_n)
  );

endmodule
