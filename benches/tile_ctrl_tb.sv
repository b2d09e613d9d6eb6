// tile_ctrl testbench: frames, LOAD and reset against a model of the pending and applied frames
`timescale 1ns / 1ps

module tile_ctrl_tb;

  `include "tile_table.svh"

  // SPI mode 0 at 50 MHz. MOSI moves 2 ns after each SCLK fall, so it has 8 ns of setup and
  // 12 ns of hold around the rising edge. CSN leads the first rising edge and trails the last
  // falling edge by half a period, and LOAD comes 20 ns after CSN rises.
  localparam real HALF_PERIOD = 10.0;
  localparam real MOSI_DELAY = 2.0;
  localparam real LOAD_SETUP = 20.0;
  localparam real LOAD_WIDTH = 20.0;
  localparam real RESET_WIDTH = 30.0;

  logic            SCLK = 1'b0;
  logic            CSN = 1'b1;
  logic            MOSI = 1'b0;
  logic            LOAD = 1'b0;
  logic            RSTN = 1'b1;
  logic [3:0]      EN;
  logic [3:0]      I_SIGN;
  logic [3:0][4:0] I_MAG;
  logic [3:0]      Q_SIGN;
  logic [3:0][4:0] Q_MAG;

  tile_ctrl dut (.*);

  // model
  logic [23:0] pending_frame;
  logic        pending_valid = 1'b0;
  logic [23:0] applied_frame;
  logic        applied_off = 1'b1;

  int cases = 0;
  int failures = 0;
  int seed = 60;

  // outputs move only on a LOAD rising edge or on RSTN falling
  realtime last_load = -1.0;
  realtime last_reset = -1.0;
  int      stray_changes = 0;

  always @(posedge LOAD) last_load = $realtime;
  always @(negedge RSTN) last_reset = $realtime;

  always @(EN or I_SIGN or I_MAG or Q_SIGN or Q_MAG)
    if ($realtime != last_load && $realtime != last_reset) begin
      stray_changes++;
      $display("FAIL at %0t ns: outputs changed away from a LOAD or RSTN edge", $realtime);
    end

  // stimulus
  task automatic clock_bits(input logic [511:0] bits, input int count);
    for (int k = count - 1; k >= 0; k--) begin
      MOSI = bits[k];
      #(HALF_PERIOD - MOSI_DELAY) SCLK = 1'b1;
      #(HALF_PERIOD) SCLK = 1'b0;
      #(MOSI_DELAY);
    end
  endtask

  // a frame of any length, MSB first
  task automatic send(input logic [511:0] bits, input int count);
    CSN = 1'b0;
    clock_bits(bits, count);
    #(HALF_PERIOD - MOSI_DELAY) CSN = 1'b1;
    #(HALF_PERIOD);
    pending_valid = count == 24;
    pending_frame = bits[23:0];
  endtask

  task automatic csn_pulse();
    CSN = 1'b0;
    #(4 * HALF_PERIOD) CSN = 1'b1;
    #(HALF_PERIOD);
    pending_valid = 1'b0;
  endtask

  // SCLK traffic for another device on the bus, with CSN high
  task automatic other_device(input int count);
    clock_bits($random(seed), count);
    #(HALF_PERIOD);
  endtask

  task automatic load_pulse();
    #(LOAD_SETUP - HALF_PERIOD) LOAD = 1'b1;
    #(LOAD_WIDTH) LOAD = 1'b0;
    #(LOAD_WIDTH);
    if (pending_valid && CSN) begin
      applied_frame = pending_frame;
      applied_off = 1'b0;
      pending_valid = 1'b0;
    end
  endtask

  task automatic reset_pulse();
    RSTN = 1'b0;
    #(RESET_WIDTH) RSTN = 1'b1;
    #(RESET_WIDTH);
    applied_off = 1'b1;
    pending_valid = 1'b0;
  endtask

  // check the outputs against the applied frame through the table
  task automatic check(input string name);
    logic [11:0] words;
    logic        enable;
    logic        wrong;
    cases++;
    // Icarus 13's $isunknown flags some fully known vectors, so the reduction is used instead
    if ((^{EN, I_SIGN, I_MAG, Q_SIGN, Q_MAG}) === 1'bx) begin
      failures++;
      $display("FAIL %s: unknown output EN %b I_SIGN %b I_MAG %b Q_SIGN %b Q_MAG %b",
               name, EN, I_SIGN, I_MAG, Q_SIGN, Q_MAG);
      return;
    end
    wrong = 1'b0;
    for (int channel = 0; channel < 4; channel++) begin
      enable = applied_off ? 1'b0 : applied_frame[6 * channel + 5];
      words = applied_off ? 12'b0 : phase_table(applied_frame[6 * channel +: 5]);
      if (EN[channel] !== enable || I_SIGN[channel] !== words[11]
          || I_MAG[channel] !== words[10:6] || Q_SIGN[channel] !== words[5]
          || Q_MAG[channel] !== words[4:0]) begin
        wrong = 1'b1;
        $display("FAIL %s: channel %0d EN %b I %b/%b Q %b/%b, expected EN %b I %b/%b Q %b/%b",
                 name, channel, EN[channel], I_SIGN[channel], I_MAG[channel], Q_SIGN[channel],
                 Q_MAG[channel], enable, words[11], words[10:6], words[5], words[4:0]);
      end
    end
    if (wrong) failures++;
  endtask

  // a frame that differs from the applied one in every channel, so that a wrong LOAD shows
  function automatic logic [23:0] fresh_frame();
    logic [23:0] frame;
    frame = $random(seed);
    for (int channel = 0; channel < 4; channel++)
      if (!applied_off && frame[6 * channel +: 6] == applied_frame[6 * channel +: 6])
        frame[6 * channel +: 6] = ~frame[6 * channel +: 6];
    return frame;
  endfunction

  task automatic whole_and_load(input logic [23:0] frame, input string name);
    send(frame, 24);
    check({name, ", before LOAD"});
    load_pulse();
    check({name, ", after LOAD"});
  endtask

  task automatic broken_and_load(input int count, input string name);
    send({$random(seed), $random(seed), $random(seed), $random(seed), $random(seed),
          $random(seed), $random(seed), $random(seed), $random(seed), $random(seed),
          $random(seed), $random(seed), $random(seed), $random(seed), $random(seed),
          $random(seed)}, count);
    load_pulse();
    check(name);
  endtask

  // one bit short and long, more, and past the wrap of 5 and 8 bit counts
  int broken_counts[9] = '{1, 12, 22, 23, 25, 26, 48, 56, 280};

  initial begin
    string name;
    logic [23:0] next_frame;

    // power-up: registers unknown until RSTN
    #(2 * HALF_PERIOD);
    reset_pulse();
    check("reset at power-up");

    load_pulse();
    check("LOAD with no frame after reset");

    whole_and_load(fresh_frame(), "first whole frame");

    load_pulse();
    check("second LOAD");
    other_device(16);
    load_pulse();
    check("LOAD after other SCLK traffic with CSN high");

    // broken frames, alone and cancelling a whole frame that waits for LOAD
    foreach (broken_counts[index]) begin
      int count;
      count = broken_counts[index];
      $sformat(name, "%0d-bit frame", count);
      broken_and_load(count, name);
      send(fresh_frame(), 24);
      $sformat(name, "%0d-bit frame after a whole one", count);
      broken_and_load(count, name);
    end

    // CSN pulses with no SCLK, each after a whole frame has been applied or is waiting
    whole_and_load(fresh_frame(), "whole frame before a CSN pulse");
    csn_pulse();
    load_pulse();
    check("CSN pulse with no SCLK");
    whole_and_load(fresh_frame(), "whole frame after a CSN pulse");
    send(fresh_frame(), 24);
    csn_pulse();
    load_pulse();
    check("CSN pulse with no SCLK after a whole frame");
    csn_pulse();
    csn_pulse();
    whole_and_load(fresh_frame(), "whole frame after three CSN pulses");

    broken_and_load(23, "23-bit frame before a whole one");
    whole_and_load(fresh_frame(), "whole frame after a broken one");

    // LOAD with CSN low keeps the whole frame that waits, and the next whole frame replaces it
    send(fresh_frame(), 24);
    CSN = 1'b0;
    #(HALF_PERIOD);
    load_pulse();
    check("LOAD with CSN low");
    next_frame = fresh_frame();
    clock_bits(next_frame, 24);
    #(HALF_PERIOD - MOSI_DELAY) CSN = 1'b1;
    #(HALF_PERIOD);
    check("frame sent after a LOAD with CSN low, before LOAD");
    pending_valid = 1'b1;
    pending_frame = next_frame;
    load_pulse();
    check("frame sent after a LOAD with CSN low, after LOAD");

    // every phase code on every channel, and every EN pattern twice
    for (int step = 0; step < 32; step++) begin
      logic [23:0] frame;
      for (int channel = 0; channel < 4; channel++)
        frame[6 * channel +: 6] = {1'(step >> channel), 5'((step + 8 * channel) % 32)};
      $sformat(name, "phase codes %0d", step);
      whole_and_load(frame, name);
    end

    // reset in operation
    reset_pulse();
    check("reset after a LOAD");
    whole_and_load(fresh_frame(), "whole frame after reset");
    send(fresh_frame(), 24);
    reset_pulse();
    load_pulse();
    check("reset with a whole frame waiting");

    whole_and_load(fresh_frame(), "frame before a reset in mid-frame");
    CSN = 1'b0;
    clock_bits(fresh_frame(), 10);
    reset_pulse();
    clock_bits(fresh_frame(), 24);
    #(HALF_PERIOD - MOSI_DELAY) CSN = 1'b1;
    #(HALF_PERIOD);
    load_pulse();
    check("reset in mid-frame, 24 bits after it");
    whole_and_load(fresh_frame(), "whole frame after a reset in mid-frame");

    cases++;
    if (stray_changes != 0) failures++;

    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #1ms;
    $fatal(1, "tile_ctrl_tb did not finish within 1 ms");
  end

endmodule
