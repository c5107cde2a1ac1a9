// Control logic of the komring PLL, clocked by the reference.
module komring_ctrl (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        fb,
  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_we,
  output logic [15:0] reg_rdata,
  output logic        ldo_en,      // en of the ring's regulator
  output logic        ldo_bypass,  // its bypass, moved only with vco_en low
  output logic        bias_en,
  output logic        nr_bypass,
  output logic        vco_en,
  output logic        hold_lo,
  output logic        hold_mid,
  output logic        hold_hi,
  output logic        pump_en,
  output logic        div_rstb,
  output logic        clk_en,      // clkout gate of vcobuf
  output logic [3:0]  band,
  output logic [3:0]  code,
  output logic [3:0]  m,
  output logic [3:0]  status      // clamp, cal_fail, loss_of_lock, lock
);

  localparam int WIDTH = 12;

  // REGISTER MAP
  localparam logic [3:0] ADDR_M             = 4'h0;
  localparam logic [3:0] ADDR_CONTROL       = 4'h1;
  localparam logic [3:0] ADDR_BAND_OVERRIDE = 4'h2;
  localparam logic [3:0] ADDR_CODE_OVERRIDE = 4'h3;
  localparam logic [3:0] ADDR_TRIM_TARGET   = 4'h4;
  localparam logic [3:0] ADDR_SEARCH_WINDOW = 4'h5;
  localparam logic [3:0] ADDR_TRIM_WINDOW   = 4'h6;
  localparam logic [3:0] ADDR_HOLD_SETTLE   = 4'h7;
  localparam logic [3:0] ADDR_LOCK_CYCLES   = 4'h8;
  localparam logic [3:0] ADDR_STATUS        = 4'h9;
  localparam logic [3:0] ADDR_COUNT_LO      = 4'hA;
  localparam logic [3:0] ADDR_COUNT_HI      = 4'hB;
  localparam logic [3:0] ADDR_ACQUIRE       = 4'hC;

  logic [3:0]       m_setting;
  logic             relock_en;
  logic             bypass_setting;
  logic             band_override_en;
  logic [3:0]       band_override;
  logic             code_override_en;
  logic [3:0]       code_override;
  logic [11:0]      trim_target;
  logic [9:0]       search_window;
  logic [9:0]       trim_window;
  logic [9:0]       hold_settle;
  logic [9:0]       lock_cycles;
  logic [9:0]       acquire_cycles;
  logic             m_written;
  logic             loss_of_lock;
  logic             lock;
  logic             lost;
  logic             cal_fail;
  logic             clamp;
  logic             lock_enable;
  logic [WIDTH-1:0] fb_count;
  logic [WIDTH-1:0] count_lo;
  logic [WIDTH-1:0] count_hi;
  logic [3:0]       phase;

  function automatic logic [9:0] at_least(input logic [15:0] value, input logic [9:0] minimum);
    at_least = value[15:10] != '0 ? 10'h3FF : (value[9:0] < minimum ? minimum : value[9:0]);
  endfunction

  // REGISTERS
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      m_setting        <= 4'd8;
      relock_en        <= 1'b1;
      bypass_setting   <= 1'b0;
      band_override_en <= 1'b0;
      band_override    <= 4'd0;
      code_override_en <= 1'b0;
      code_override    <= 4'd0;
      trim_target      <= 12'd196;
      search_window    <= 10'd64;
      trim_window      <= 10'd160;
      hold_settle      <= 10'd50;
      lock_cycles      <= 10'd128;
      acquire_cycles   <= 10'd100;
      m_written        <= 1'b0;
      loss_of_lock     <= 1'b0;
    end else begin
      m_written <= reg_we && reg_addr == ADDR_M;
      if (lost) loss_of_lock <= 1'b1;
      else if (reg_we && reg_addr == ADDR_STATUS && reg_wdata[1]) loss_of_lock <= 1'b0;

      if (reg_we) begin
        case (reg_addr)
          // m outside 6 to 10 is clamped to the nearer end
          ADDR_M:             m_setting <= reg_wdata[15:4] != '0 || reg_wdata[3:0] > 4'd10 ? 4'd10
                                         : reg_wdata[3:0] < 4'd6 ? 4'd6 : reg_wdata[3:0];
          ADDR_CONTROL:       {bypass_setting, relock_en} <= reg_wdata[1:0];
          ADDR_BAND_OVERRIDE: {band_override_en, band_override} <= reg_wdata[4:0];
          ADDR_CODE_OVERRIDE: {code_override_en, code_override} <= reg_wdata[4:0];
          ADDR_TRIM_TARGET:   trim_target   <= reg_wdata[11:0];
          ADDR_SEARCH_WINDOW: search_window <= at_least(reg_wdata, 10'd8);
          ADDR_TRIM_WINDOW:   trim_window   <= at_least(reg_wdata, 10'd8);
          ADDR_HOLD_SETTLE:   hold_settle   <= at_least(reg_wdata, 10'd2);
          ADDR_LOCK_CYCLES:   lock_cycles   <= at_least(reg_wdata, 10'd2);
          ADDR_ACQUIRE:       acquire_cycles <= at_least(reg_wdata, 10'd0);
          default: ;
        endcase
      end
    end
  end

  always_comb begin
    case (reg_addr)
      ADDR_M:             reg_rdata = {12'd0, m_setting};
      ADDR_CONTROL:       reg_rdata = {13'd0, ldo_bypass, bypass_setting, relock_en};
      ADDR_BAND_OVERRIDE: reg_rdata = {11'd0, band_override_en, band_override};
      ADDR_CODE_OVERRIDE: reg_rdata = {11'd0, code_override_en, code_override};
      ADDR_TRIM_TARGET:   reg_rdata = {4'd0, trim_target};
      ADDR_SEARCH_WINDOW: reg_rdata = {6'd0, search_window};
      ADDR_TRIM_WINDOW:   reg_rdata = {6'd0, trim_window};
      ADDR_HOLD_SETTLE:   reg_rdata = {6'd0, hold_settle};
      ADDR_LOCK_CYCLES:   reg_rdata = {6'd0, lock_cycles};
      ADDR_STATUS:        reg_rdata = {phase, code, band, clamp, cal_fail, loss_of_lock, lock};
      ADDR_COUNT_LO:      reg_rdata = {{(16-WIDTH){1'b0}}, count_lo};
      ADDR_COUNT_HI:      reg_rdata = {{(16-WIDTH){1'b0}}, count_hi};
      ADDR_ACQUIRE:       reg_rdata = {6'd0, acquire_cycles};
      default:            reg_rdata = 16'd0;
    endcase
  end

  assign status = {clamp, cal_fail, loss_of_lock, lock};

  // BLOCKS
  komring_fbcount #(.WIDTH(WIDTH)) fbcount (
    .ref_clk (ref_clk),
    .rst_n   (rst_n),
    .fb      (fb),
    .count   (fb_count)
  );

  komring_lockdet #(.WIDTH(WIDTH)) lockdet (
    .ref_clk     (ref_clk),
    .rst_n       (rst_n),
    .enable      (lock_enable),
    .fb_count    (fb_count),
    .lock_cycles (lock_cycles),
    .stop        (reg_we && reg_addr == ADDR_M),
    .lock        (lock),
    .lost        (lost),
    .clk_en      (clk_en)
  );

  komring_seq #(.WIDTH(WIDTH)) seq (
    .ref_clk          (ref_clk),
    .rst_n            (rst_n),
    .fb_count         (fb_count),
    .m_written        (m_written),
    .m_setting        (m_setting),
    .relock_en        (relock_en),
    .band_override_en (band_override_en),
    .band_override    (band_override),
    .code_override_en (code_override_en),
    .code_override    (code_override),
    .trim_target      (trim_target),
    .search_window    (search_window),
    .trim_window      (trim_window),
    .hold_settle      (hold_settle),
    .acquire_cycles   (acquire_cycles),
    .lost             (lost),
    .bypass_setting   (bypass_setting),
    .ldo_en           (ldo_en),
    .ldo_bypass       (ldo_bypass),
    .bias_en          (bias_en),
    .nr_bypass        (nr_bypass),
    .vco_en           (vco_en),
    .hold_lo          (hold_lo),
    .hold_mid         (hold_mid),
    .hold_hi          (hold_hi),
    .pump_en          (pump_en),
    .div_rstb         (div_rstb),
    .band             (band),
    .code             (code),
    .m                (m),
    .cal_fail         (cal_fail),
    .clamp            (clamp),
    .lock_enable      (lock_enable),
    .count_lo         (count_lo),
    .count_hi         (count_hi),
    .phase            (phase)
  );

endmodule
