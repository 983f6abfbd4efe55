`timescale 1ns/1ps

module reset_tb;

  localparam int RESET_CYCLES  = 6;
  localparam int QUIET_CYCLES  = 400;  // long enough for the sequencer to reach locked
  localparam int CAL_FAIL_WAIT = 300;  // pre-trim, lock flush and 128 cycles of late, with margin
  localparam int STATES        = 16;

  logic       clk = 1'b0;
  logic       rst_n;                   // unknown until the test drives it
  logic       clk_lost = 1'b0;
  logic       vhigh = 1'b0, vlow = 1'b0, early = 1'b0, late = 1'b0;
  logic       duty_high = 1'b0, harm_high = 1'b0;
  logic [2:0] band;
  logic [6:0] trim;
  logic       gate, mode, preset, pump_en, locked, cal_fail;
  logic [2:0] reg_addr = 3'd0;
  logic [7:0] reg_wdata = 8'd0;
  logic       reg_write = 1'b0;
  logic [7:0] reg_rdata;

  dewtap_ctrl dut (
    .clk, .rst_n, .clk_lost, .vhigh, .vlow, .early, .late, .duty_high, .harm_high,
    .band, .trim, .gate, .mode, .preset, .pump_en, .locked, .cal_fail,
    .reg_addr, .reg_wdata, .reg_write, .reg_rdata
  );

  integer seed = 7;
  integer unknown_bits = 0;
  integer checks = 0;
  integer cycle = 0;
  integer flag_odds = 1024;            // a flag is raised once in this many draws
  logic   clock_on = 1'b1;
  logic   writes_on = 1'b0;
  logic   hold_late = 1'b0;
  logic   write_pending = 1'b0;
  logic [2:0] write_addr;
  logic [7:0] write_data;
  bit     state_seen [STATES];
  bit     locked_seen = 1'b0;
  bit     cal_fail_seen = 1'b0;

  // CLOCK
  always #10 if (clock_on) clk = ~clk;

  // CHECKS
  function automatic integer unknown_in(input logic [7:0] value);
    integer count = 0;
    for (int i = 0; i < 8; i++)
      if (value[i] !== 1'b0 && value[i] !== 1'b1)
        count++;
    return count;
  endfunction

  // Every register address is read in turn, then the address of a pending write is put back.
  task automatic check_outputs;
    logic [2:0] held_addr;
    unknown_bits += unknown_in({5'd0, band}) + unknown_in({1'b0, trim})
                  + unknown_in({2'd0, gate, mode, preset, pump_en, locked, cal_fail});
    held_addr = reg_addr;
    for (int address = 0; address < 8; address++) begin
      reg_addr = 3'(address);
      #0.5;
      unknown_bits += unknown_in(reg_rdata);
    end
    reg_addr = held_addr;
    checks++;
  endtask

  always @(negedge clk) check_outputs();

  // RANDOM INPUTS
  function automatic logic draw_flag();
    return ($unsigned($random(seed)) % flag_odds) == 0;
  endfunction

  always @(posedge clk) begin
    cycle++;
    if (^dut.state !== 1'bx)
      state_seen[dut.state] = 1'b1;
    locked_seen   |= (locked === 1'b1);
    cal_fail_seen |= (cal_fail === 1'b1);
    #3;
    vhigh     = draw_flag();
    vlow      = draw_flag();
    early     = (mode === 1'b0) ? $random(seed) : draw_flag();
    late      = hold_late || draw_flag();
    harm_high = draw_flag();
    duty_high = $random(seed);

    if (write_pending) begin
      reg_write     = 1'b1;
      reg_addr      = write_addr;
      reg_wdata     = write_data;
      write_pending = 1'b0;
    end else if (writes_on) begin
      reg_write = ($unsigned($random(seed)) % 24) == 0;
      reg_addr  = 3'($unsigned($random(seed)) % 5);
      reg_wdata = $random(seed);
      if (reg_addr == 3'd0 && ($unsigned($random(seed)) % 8) != 0)
        reg_wdata[0] = 1'b1;           // mostly leave the sequencer enabled
    end else begin
      reg_write = 1'b0;
    end
  end

  task automatic write_register(input logic [2:0] address, input logic [7:0] data);
    write_pending = 1'b1;
    write_addr    = address;
    write_data    = data;
    @(posedge clk);
    @(posedge clk);
  endtask

  task automatic wait_locked(input integer limit);
    for (int i = 0; i < limit && locked !== 1'b1; i++)
      @(posedge clk);
  endtask

  // CLOCK LOSS
  // The divided clock stops at either level, clk_lost follows about 10 ns later and falls
  // just before the clock returns.
  task automatic lose_clock(input integer lost_ns);
    clock_on = 1'b0;
    #10 clk_lost = 1'b1;
    #(lost_ns / 2) check_outputs();
    #(lost_ns / 2) clk_lost = 1'b0;
    #4 clock_on = 1'b1;
  endtask

  // A short clk_lost while the clock keeps running.
  task automatic clk_lost_glitch;
    clk_lost = 1'b1;
    #7 clk_lost = 1'b0;
  endtask

  // SEQUENCE
  initial begin
    #1 rst_n = 1'b0;
    repeat (RESET_CYCLES) @(posedge clk);
    #13 rst_n = 1'b1;

    // quiet inputs until lock, then clock losses while locked and after
    wait_locked(QUIET_CYCLES);
    #5 lose_clock(200);
    repeat (40) @(posedge clk);
    #15 lose_clock(60);

    // loss of lock with restart, then with restart disabled
    wait_locked(QUIET_CYCLES);
    hold_late = 1'b1;
    repeat (12) @(posedge clk);
    hold_late = 1'b0;
    wait_locked(QUIET_CYCLES);
    write_register(3'd0, 8'h01);
    hold_late = 1'b1;
    repeat (20) @(posedge clk);

    // override to band 7 with late held, which ends in cal_fail
    write_register(3'd1, 8'h07);
    write_register(3'd0, 8'h15);
    repeat (CAL_FAIL_WAIT) @(posedge clk);
    hold_late = 1'b0;

    // busy inputs, register writes, a clk_lost glitch and a second reset
    write_register(3'd0, 8'h11);
    flag_odds = 2;
    writes_on = 1'b1;
    repeat (150) @(posedge clk);
    #2 clk_lost_glitch();
    repeat (30) @(posedge clk);
    #11 rst_n = 1'b0;
    repeat (3) @(posedge clk);
    #6 rst_n = 1'b1;
    flag_odds = 64;
    repeat (200) @(posedge clk);
    #14 lose_clock(120);
    repeat (20) @(posedge clk);

    report();
    $finish;
  end

  task automatic report;
    integer visited;
    visited = 0;
    for (int i = 0; i < STATES; i++)
      visited += state_seen[i];
    $display("reset test: %0d clock cycles, %0d checks of 16 output bits and 8 register reads, %0d sequencer states visited, locked %0s, cal_fail %0s",
             cycle, checks, visited, locked_seen ? "seen" : "not seen", cal_fail_seen ? "seen" : "not seen");
    $display("unknown_outputs = %0d", unknown_bits);
  endtask

endmodule
