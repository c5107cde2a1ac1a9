// Reset test: counts unknown output bits, clk_en high and misplaced regulator pins in reset and after it.
`timescale 1ps / 1ps

module komring_ctrl_reset_tb;

  localparam int OUTPUTS = 43;

  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        fb = 1'b0;
  logic [3:0]  reg_addr = 4'd0;
  logic [15:0] reg_wdata = 16'd0;
  logic        reg_we = 1'b0;
  logic [15:0] reg_rdata;
  logic        ldo_en, ldo_bypass, bias_en, nr_bypass, vco_en, hold_lo, hold_mid, hold_hi, pump_en, div_rstb, clk_en;
  logic [3:0]  band, code, m, status;

  logic [OUTPUTS-1:0] outputs;
  logic [OUTPUTS-1:0] unknown = '0;
  int                 checks = 0;
  int                 clock_high = 0;
  int                 regulator_faults = 0;
  int                 count;

  string names [OUTPUTS];

  komring_ctrl dut (.*);

  assign outputs = {reg_rdata, ldo_en, ldo_bypass, bias_en, nr_bypass, vco_en, hold_lo, hold_mid, hold_hi, pump_en,
                    div_rstb, clk_en, band, code, m, status};

  always #2000 ref_clk = ~ref_clk;

  // CHECK
  task automatic check(input string when, input logic running = 1'b1);
    checks++;
    for (int i = 0; i < OUTPUTS; i++) begin
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) begin
        if (!unknown[i]) $display("unknown: %s is %b %s", names[i], outputs[i], when);
        unknown[i] = 1'b1;
      end
    end
    // no lock is claimed in this test, so the spine must see no clock
    if (clk_en !== 1'b0) begin
      if (clock_high == 0) $display("clk_en is %b %s", clk_en, when);
      clock_high++;
    end
    // no bypass is written, and the regulator runs from the bias's first edge on
    if (ldo_bypass !== 1'b0 || ldo_en !== (running ? 1'b1 : 1'b0) || ldo_en !== bias_en) begin
      if (regulator_faults == 0) $display("ldo_en %b, ldo_bypass %b, bias_en %b %s", ldo_en, ldo_bypass, bias_en, when);
      regulator_faults++;
    end
  endtask

  initial begin
    for (int i = 0; i < 16; i++) names[27 + i] = $sformatf("reg_rdata[%0d]", i);
    names[26] = "ldo_en";
    names[25] = "ldo_bypass";
    names[24] = "bias_en";
    names[23] = "nr_bypass";
    names[22] = "vco_en";
    names[21] = "hold_lo";
    names[20] = "hold_mid";
    names[19] = "hold_hi";
    names[18] = "pump_en";
    names[17] = "div_rstb";
    names[16] = "clk_en";
    for (int i = 0; i < 4; i++) begin
      names[12 + i] = $sformatf("band[%0d]", i);
      names[8 + i]  = $sformatf("code[%0d]", i);
      names[4 + i]  = $sformatf("m[%0d]", i);
      names[i]      = $sformatf("status[%0d]", i);
    end

    // in reset, with and without a clock edge
    #500 rst_n = 1'b0;
    #500;
    check("in reset before the first clock edge", 1'b0);
    repeat (4) @(negedge ref_clk);
    check("in reset", 1'b0);

    // released, with fb running near the reference rate
    rst_n = 1'b1;
    fork
      forever #1900 fb = ~fb;
    join_none
    repeat (2) @(negedge ref_clk);
    check("just after release");
    for (int address = 0; address < 16; address++) begin
      reg_addr = 4'(address);
      @(negedge ref_clk);
      check($sformatf("reading address %0d", address));
    end
    repeat (600) begin
      @(negedge ref_clk);
      check("running after release");
    end

    count = 0;
    for (int i = 0; i < OUTPUTS; i++) count += unknown[i];
    $display("reset_checks = %0d", checks);
    $display("reset_unknowns = %0d", count);
    $display("reset_clk_en_high = %0d", clock_high);
    $display("reset_regulator_faults = %0d", regulator_faults);
    if (count != 0) $fatal(1, "%0d output bits were unknown after reset", count);
    if (clock_high != 0) $fatal(1, "clk_en was not low at %0d checks", clock_high);
    if (regulator_faults != 0) $fatal(1, "ldo_en or ldo_bypass was wrong at %0d checks", regulator_faults);
    $finish;
  end

endmodule
