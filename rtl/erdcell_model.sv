// erdcell real-number model

`timescale 1ns / 1ps

module erdcell_model #(
  parameter int WORDS = 16,
  parameter int ADDRESS_BITS = $clog2(WORDS)
) (
  input  logic                    CLK,
  input  logic                    RST_N,
  input  logic                    CE,
  input  logic                    WE,
  input  logic [ADDRESS_BITS-1:0] A,
  input  logic [15:0]             D,
  output logic [15:0]             Q,
  input  real                     VREF,
  input  real                     VDD,
  input  real                     VDDA,
  input  real                     VSS
);

  localparam int BITS = 16;

  // Block figures at tt, 1.2 V, 27 C (model bench, schematic blocks with the
  // extracted column). A parameter file from the model bench, named by
  // +erdcell_parameters=FILE, replaces them.
  real t_indelay_ns  = 0.78;   // input pin to latch input
  real t_hold_ns     = 0.12;   // CLK rising to HOLD rising
  real t_release_ns  = 0.25;   // CLK falling to HOLD falling
  real t_pch_ns      = 0.10;   // CLK rising to the end of precharge
  real t_rwl_ns      = 0.45;   // CLK rising to RWL at mid-rail
  real t_read_ns     = 0.70;   // CLK rising to the start of a stored 0's RBL fall
  real t_sae_ns      = 1.30;   // CLK rising to SAE at mid-rail
  real i_read_ua     = 30.0;   // selected cell storing 0, RBL at VDD
  real i_leak_on_na  = 2.0;    // unselected cell storing 0
  real i_leak_off_na = 0.1;    // unselected cell storing 1
  real i_selected_na = 0.2;    // selected cell storing 1
  real c_cell_ff     = 1.2;    // RBL capacitance that each word adds
  real c_fixed_ff    = 5.0;    // RBL capacitance of precharge and amplifier
  real coupling_mv   = 10.0;   // RBL less REF lost to the row-line edges by SAE
  real kick_one_mv   = -10.0;  // RBL less REF moved by SAE, deciding a 1
  real kick_zero_mv  = 10.0;   // the same, deciding a 0
  real t0_ns         = 0.15;   // amplifier decision, fixed part
  real tau_ns        = 0.08;   // amplifier regeneration time constant
  real t_rise_ns     = 0.25;   // amplifier split to Q within 10% of VDD, rising
  real t_fall_ns     = 0.25;   // the same, falling
  real offset_mv     = 32.0;   // worst amplifier offset with mismatch

  // Figures of the last read, for benches
  real read_access_ns;
  real read_signal_mv;
  real read_sense_ns;
  int  read_errors;

  logic [BITS-1:0] array [WORDS];
  logic            hold;
  logic [ADDRESS_BITS-1:0] address;
  logic            read;
  logic            write;
  logic [BITS-1:0] data;
  realtime         clock_edge;

  // Set one parameter by name
  function automatic bit set_parameter(string name, real value);
    if (name == "t_indelay_ns") begin t_indelay_ns = value; return 1; end
    if (name == "t_hold_ns") begin t_hold_ns = value; return 1; end
    if (name == "t_release_ns") begin t_release_ns = value; return 1; end
    if (name == "t_pch_ns") begin t_pch_ns = value; return 1; end
    if (name == "t_rwl_ns") begin t_rwl_ns = value; return 1; end
    if (name == "t_read_ns") begin t_read_ns = value; return 1; end
    if (name == "t_sae_ns") begin t_sae_ns = value; return 1; end
    if (name == "i_read_ua") begin i_read_ua = value; return 1; end
    if (name == "i_leak_on_na") begin i_leak_on_na = value; return 1; end
    if (name == "i_leak_off_na") begin i_leak_off_na = value; return 1; end
    if (name == "i_selected_na") begin i_selected_na = value; return 1; end
    if (name == "c_cell_ff") begin c_cell_ff = value; return 1; end
    if (name == "c_fixed_ff") begin c_fixed_ff = value; return 1; end
    if (name == "coupling_mv") begin coupling_mv = value; return 1; end
    if (name == "kick_one_mv") begin kick_one_mv = value; return 1; end
    if (name == "kick_zero_mv") begin kick_zero_mv = value; return 1; end
    if (name == "t0_ns") begin t0_ns = value; return 1; end
    if (name == "tau_ns") begin tau_ns = value; return 1; end
    if (name == "t_rise_ns") begin t_rise_ns = value; return 1; end
    if (name == "t_fall_ns") begin t_fall_ns = value; return 1; end
    if (name == "offset_mv") begin offset_mv = value; return 1; end
    return 0;
  endfunction

  // Read the parameter file
  initial begin : load
    string path;
    int    file;
    int    count;
    string name;
    real   value;

    if ($value$plusargs("erdcell_parameters=%s", path)) begin
      file = $fopen(path, "r");
      if (file == 0) $fatal(1, "erdcell_model: can't open %s", path);
      while (!$feof(file)) begin
        count = $fscanf(file, "%s %f\n", name, value);
        if (count != 2) $fatal(1, "erdcell_model: unreadable line in %s", path);
        if (!set_parameter(name, value)) $fatal(1, "erdcell_model: unknown parameter %s", name);
      end
      $fclose(file);
    end
  end

  // Start every output at 0, because the output latch powers up in either state
  initial Q = '0;

  // Input delay cells
  logic                    ce_late;
  logic                    we_late;
  logic [ADDRESS_BITS-1:0] a_late;
  logic [BITS-1:0]         d_late;

  always begin ce_late <= #(t_indelay_ns) CE; @(CE); end
  always begin we_late <= #(t_indelay_ns) WE; @(WE); end
  always begin a_late  <= #(t_indelay_ns) A;  @(A);  end
  always begin d_late  <= #(t_indelay_ns) D;  @(D);  end

  // Timer: HOLD rises after CLK and falls once the cycle's lines are low
  initial hold = 1'b0;

  always @(posedge CLK) begin
    clock_edge = $realtime;
    hold <= #(t_hold_ns) 1'b1;
  end

  always @(negedge CLK) hold <= #(t_release_ns) 1'b0;

  // Control latches
  erdcell_ctrl #(.ADDRESS_BITS(ADDRESS_BITS)) control (
    .hold  (hold),
    .rst_n (RST_N),
    .ce    (ce_late),
    .we    (we_late),
    .a     (a_late),
    .addr  (address),
    .read  (read),
    .write (write)
  );

  // Data latches of the write drivers, open while HOLD is low
  always_latch if (!hold) data = d_late;

  // Write the word when its wordline rises
  always @(posedge hold) begin
    if (write) array[address] <= #(t_rwl_ns - t_hold_ns) data;
  end

  // Read the word
  always @(posedge hold) begin
    if (read) sense(address);
  end

  // Decision time of the StrongArm from its input at SAE
  function automatic real decision_ns(real signal_v, real supply_v);
    return t0_ns + tau_ns * $ln(supply_v / 2.0 / signal_v);
  endfunction

  // Time each bit's read and schedule Q
  task automatic sense(input logic [ADDRESS_BITS-1:0] word);
    real supply;
    real capacitance;
    real leak;
    real droop;
    real rbl;
    real signal;
    real effective;
    real delay;
    real slowest;
    real weakest;
    logic stored;
    logic result;
    int errors;

    supply      = VDD - VSS;
    slowest     = 0.0;
    weakest     = supply;
    errors      = 0;

    // RBL capacitance of the whole column
    capacitance = (c_fixed_ff + WORDS * c_cell_ff) * 1e-15;

    for (int bit_index = 0; bit_index < BITS; bit_index++) begin
      stored = array[word][bit_index];

      // Unselected cells leak from the end of precharge
      leak = 0.0;
      for (int other = 0; other < WORDS; other++) begin
        if (other != word)
          leak += (array[other][bit_index] === 1'b0 ? i_leak_on_na : i_leak_off_na) * 1e-9;
      end
      droop = leak * (t_sae_ns - t_pch_ns) * 1e-9 / capacitance;

      // A stored 0 discharges RBL once its wordline is high enough
      if (stored === 1'b0)
        droop += i_read_ua * 1e-6 * (t_sae_ns - t_read_ns) * 1e-9 / capacitance;
      else
        droop += i_selected_na * 1e-9 * (t_sae_ns - t_rwl_ns) * 1e-9 / capacitance;

      // Row-line edges couple into RBL and REF unequally
      rbl = supply - droop - coupling_mv * 1e-3;
      if (rbl < 0.0) rbl = 0.0;

      // Signal at the sense instant, in the direction of the stored value
      signal = (stored === 1'b1) ? rbl - (VREF - VSS) : (VREF - VSS) - rbl;

      // Kickback residue, then the amplifier's decision
      effective = signal + ((stored === 1'b1) ? kick_one_mv : -kick_zero_mv) * 1e-3;

      // A signal below the offset returns the wrong bit
      result = stored;
      if (stored !== 1'b0 && stored !== 1'b1) begin
        result = 1'bx;
      end else if (signal < offset_mv * 1e-3) begin
        result = ~stored;
        errors++;
      end
      if (signal < weakest) weakest = signal;

      // Decision and output stage, for the bits that change
      if (effective < 0.0) effective = -effective;
      if (effective < 1e-6) effective = 1e-6;
      delay = t_sae_ns + decision_ns(effective, supply);
      delay += (result === 1'b1) ? t_rise_ns : t_fall_ns;
      if (Q[bit_index] !== result) begin
        if (delay > slowest) slowest = delay;
        Q[bit_index] <= #(delay - t_hold_ns) result;
      end
    end

    read_access_ns = slowest;
    read_signal_mv = weakest * 1e3;
    read_sense_ns  = t_sae_ns;
    read_errors    = errors;
  endtask

endmodule
