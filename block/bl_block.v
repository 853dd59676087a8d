// kit logic on VDDV: an 8-bit counter and an 8-bit shift register, every output through
// bl_iso_and_x1 (on VDDR) so that the outputs stay at 0 while VDDV is off
module bl_block (
  input  clk,
  input  rst_n,
  input  en,
  input  din,
  input  restore,
  input  ISO,
  input  SLEEP,
  input  SAVE,
  output [7:0] count,
  output sout
);
  reg [7:0] counter;
  reg [7:0] shift;
  wire [3:0] saved;

  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      counter <= 8'd0;
      shift   <= 8'd0;
    end else if (restore) begin
      counter[3:0] <= saved;
    end else if (en) begin
      counter <= counter + 8'd1;
      shift   <= {shift[6:0], din ^ counter[7]};
    end

  // Q goes back into the logic, as a retention latch serves its register: a SAVE pulse
  // copies counter[3:0] before sleep, SAVE stays low through sleep, and after wake
  // restore loads the counter's low bits from the latches
  genvar i;
  generate
    for (i = 0; i < 4; i = i + 1) begin : retain
      bl_rlat_r2_x1 u (.D(counter[i]), .GATE(SAVE), .Q(saved[i]));
    end
  endgenerate

  generate
    for (i = 0; i < 8; i = i + 1) begin : iso_count
      bl_iso_and_x1 u (.A(counter[i]), .ISO(ISO), .Y(count[i]));
    end
  endgenerate

  bl_iso_and_x1 iso_sout (.A(shift[7]), .ISO(ISO), .Y(sout));
endmodule
