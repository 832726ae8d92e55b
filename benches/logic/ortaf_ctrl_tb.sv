// ortaf_ctrl self-checking testbench

`timescale 1ns / 1ps

module ortaf_ctrl_tb;

  localparam int Wake = 512;
  localparam int RandomSegments = 400;
  localparam int Seed = 4093;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic en = 1'b0;
  logic ENA, ready;
  logic model_ena, model_ready;

  integer seed = Seed;
  int ready_rises = 0;
  int checks = 0;
  int failures = 0;
  int cycle = 0;
  int ena_rise = -1;

  ortaf_ctrl dut (.clk, .rst_n, .en, .ENA, .ready);
  ortaf_ctrl_model #(.Wake(Wake)) model (.clk, .rst_n, .en, .ENA(model_ena), .ready(model_ready));

  // 50 MHz clock
  always #10 clk = ~clk;
  always @(posedge clk) cycle <= cycle + 1;

  // compare on every falling edge, away from the rising edge that moves both
  always @(negedge clk) begin
    checks += 1;
    if (ENA !== model_ena || ready !== model_ready) begin
      failures += 1;
      if (failures <= 20)
        $display("mismatch at %0t ns, cycle %0d: ENA %b ready %b, model ENA %b ready %b",
                 $time, cycle, ENA, ready, model_ena, model_ready);
    end
  end

  // measure the ENA to ready delay on its own, in cycles
  always @(posedge ready) ready_rises += 1;

  always @(negedge clk) begin
    if (ENA === 1'b1 && ena_rise < 0) ena_rise = cycle;
    if (ENA !== 1'b1) ena_rise = -1;
    if (ready === 1'b1 && ena_rise >= 0 && cycle - ena_rise < Wake) begin
      failures += 1;
      $display("ready after %0d cycles of ENA at %0t ns, expected %0d", cycle - ena_rise, $time, Wake);
    end
  end

  // draw a whole number from lo to hi
  function automatic int pick(int lo, int hi);
    int span = hi - lo + 1;
    int value = $random(seed) % span;
    return lo + (value < 0 ? value + span : value);
  endfunction

  // wait a number of cycles, then move to a random point between edges
  task automatic settle(int cycles);
    repeat (cycles) @(posedge clk);
    #(pick(1, 8));
  endtask

  task automatic set_en(logic level, int cycles);
    en = level;
    settle(cycles);
  endtask

  task automatic reset(int cycles);
    rst_n = 1'b0;
    settle(cycles);
    rst_n = 1'b1;
  endtask

  // sequences
  task automatic directed();
    $display("ortaf_ctrl_tb: directed sequences");

    // full wake, then off
    set_en(1'b1, Wake + 20);
    set_en(1'b0, 10);

    // short en pulses: under one period, then one to four cycles
    en = 1'b1;
    #3 en = 1'b0;
    settle(6);
    for (int width = 1; width <= 4; width++) begin
      set_en(1'b1, width);
      set_en(1'b0, 8);
    end

    // en dropped during the count, one cycle before ready and one after
    set_en(1'b1, 200);
    set_en(1'b0, 1);
    set_en(1'b1, Wake + 1);
    set_en(1'b0, 2);
    set_en(1'b1, Wake + 3);
    set_en(1'b0, 3);
    set_en(1'b1, Wake + 2);
    set_en(1'b0, 5);

    // reset in the middle of a count, en held high through it
    set_en(1'b1, 300);
    reset(4);
    settle(Wake + 10);

    // reset while ready, en held high
    reset(1);
    settle(Wake + 10);

    // en falls during reset
    reset(2);
    en = 1'b0;
    settle(10);
  endtask

  task automatic random_segments();
    $display("ortaf_ctrl_tb: %0d random segments, seed %0d", RandomSegments, Seed);
    for (int index = 0; index < RandomSegments; index++) begin
      case (pick(0, 9))
        0: reset(pick(1, 5));
        1: begin
          en = ~en;
          #(pick(1, 5)) en = ~en;
          settle(pick(1, 4));
        end
        2, 3: set_en(~en, pick(1, 6));
        4, 5: set_en(~en, pick(Wake - 4, Wake + 6));
        default: set_en(~en, pick(1, Wake + 100));
      endcase
    end
  endtask

  initial begin
    #3 rst_n = 1'b0;
    settle(3);
    rst_n = 1'b1;
    settle(5);

    directed();
    random_segments();
    set_en(1'b0, 10);

    $display("ortaf_ctrl_tb: ready rose %0d times", ready_rises);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
