// ortaf_ctrl reference model

`timescale 1ns / 1ps

module ortaf_ctrl_model #(
    parameter int Wake = 512,
    parameter int Latency = 3
) (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    output logic ENA,
    output logic ready
);

  // ENA repeats en as sampled Latency edges earlier; ready follows ENA once it
  // has been high on more than Wake consecutive edges
  bit samples[$];
  int high_edges;

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      samples.delete();
      high_edges = 0;
      ENA = 1'b0;
      ready = 1'b0;
    end else begin
      samples.push_front(en === 1'b1);
      if (samples.size() > Latency) void'(samples.pop_back());
      ENA = samples.size() == Latency && samples[Latency-1];
      high_edges = ENA ? high_edges + 1 : 0;
      ready = high_edges > Wake;
    end
  end

endmodule
