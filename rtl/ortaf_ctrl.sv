// ORTAF enable control

`timescale 1ns / 1ps

module ortaf_ctrl (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    output logic ENA,
    output logic ready
);

  // The worst wake-up of the corner matrix is 6.97 us (ss_3v6_hot). 512 cycles are
  // 10.24 us at 50 MHz, beyond the 10 us wake limit too, so ready holds for every part
  // that meets the specification. A slower clock only adds margin.
  localparam int unsigned WakeCycles = 512;

  logic [1:0] en_sync;
  logic [$clog2(WakeCycles)-1:0] count;

  // synchronise en, then enable and count
  // ENA and ready are cleared on the same edge, so ready never outlives ENA.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en_sync <= '0;
      ENA     <= 1'b0;
      ready   <= 1'b0;
      count   <= '0;
    end else begin
      en_sync <= {en_sync[0], en};
      ENA     <= en_sync[1];
      if (!en_sync[1]) begin
        ready <= 1'b0;
        count <= '0;
      end else if (ENA && !ready) begin
        if (count == WakeCycles - 1) ready <= 1'b1;
        else count <= count + 1'b1;
      end
    end
  end

endmodule
