// nossclk_trim: the pulse-width code after lock, from the band step the bank search counted
//
// What it does, plainly: it sets one of two fixed codes after lock. It does NOT measure the loop
// gain. The loop gain goes as the detector gain (sampler and pump: kss times the pulse width) times
// the oscillator gain Kvco. The logic can count only the band step (df per bank code: the bank's
// cap_cmim unit against the tank's total capacitance), which follows Kvco's f^3 law from band to
// band but not the varactor's own spread, and not the detector gain at all, which spreads by
// nearly a factor of 2 at one band and one code: in band 7 at code 7, 1.79 uA/rad at tt_lv_cold
// against 3.17 at tt_hv_cold (model bench, docs/sweeps/crossings.md). So no rule from the step
// lands the bandwidth near one target: it stays a fixed code, chosen by the loop
// model, with a lower code at the top bands, where the slow corner lands.
// Over the process corners' temperature sweeps and the sampler's mismatch draws (model) it misses
// the specification's bandwidth row (open row trim_bandwidth_spread): no quantity that the logic
// reads with the present blocks tracks the loop gain, and none of its outputs (hold, bank, ss_en,
// the helper) gives the locked loop a stimulus of known size for a closed-loop reading
// (docs/notes/logic-trim-honest.md, attempts 1 to 5).
// Rule: target = TRIM_CODE_LOW (3) if the search's final band is at or below TRIM_BAND (the
// register, reset 2: the three top bands), else TRIM_CODE (7). The band step falls with the code
// along the bank by the f^3 law (about 3 % a code), so within a corner the final band's code
// orders its step without the counts' quantisation; the corners' own block runs land slow on its
// top bands, where its loop gain is the highest, and typ and fast lower. A search whose step did
// not fall (no fb_clk, equal counts: step = 0 from nossclk_search) sets trim_sat and leaves the
// target at PTRIM_OVR. STEP (the register) is the counted step of the final pair, taken to W =
// 128, for the reader.
// Why TRIM_CODE_LOW is 3: with the detector's gain read as in lock (the phase standing still:
// docs/notes/char-kss-standing-phase.md) the slow corner at the code one lower (6) gave 5.16 MHz,
// over the specification's 5 MHz. The detector's charge per radian at slow, ctl 0.7 V, read with
// the phase standing still, is 7.54 / 7.06 / 6.90 / 6.46 / 6.03 fC/rad at codes 6 / 5 / 4 / 3 / 2
// (docs/notes/loop-bandwidth-settled-pump.md, attempt 4): code 3 puts slow near the middle of the
// row (4.43 MHz). A lower code does not lower
// the gain at every corner (at typ, fast and tt with high supplies code 4 gave more charge per
// radian than code 7, same note, attempt 1), so only the top bands, where slow lands, take it.
// Why the code and not the counted step against a threshold: the step of the final pair is the
// difference of two windows, within +-1 count at W = 128 (each window's count has an error
// uniform over one count, sigma 0.29, that the reference's phase sets; the difference sigma 0.41
// count), and the corners' true steps are typ 4.29, slow 5.07 and fast 3.61 counts: typ and slow
// lie 0.78 count apart, under two sigma. The loop model's typ start reads 5 (the window phases of
// its cold start), which a threshold of 5 counts would send to slow's code. A resolution of a
// tenth of a count needs windows of 1024 clk cycles (13 us each), more than the whole cold lock's
// budget.
//   Codes landed (`nossclk_model run` in the model bench at each corner's own reference, the
//   sampler and pump extracted, kss read with the phase standing still: docs/sweeps/crossings.md):
//   typ band 7 -> 7, slow band 1 -> 3, fast band 14 -> 7: the codes that benches/loop_presets.txt
//   holds. Over the reference range (306.25 to 318.75 MHz) the search lands typ on bands 3 to 8
//   (code 7), slow on 0 to 4 (code 3 on 0 to 2, 7 on 3 and 4) and fast on 8 to 14 (code 7).
//   Loop figures there (sampled linear loop): typ 3.70 MHz, 59.9 deg; slow 4.43 MHz, 58.8 deg;
//   fast 3.39 MHz, 58.6 deg. At the crossings of the supply and temperature ends with tt, ss and
//   ff (same record) the fixed codes leave some sets over 5 MHz (open row trim_bandwidth_spread).
// Error budget of the bandwidth at the code landed (typ's search, W = 128):
//   - the band choice: the search picks the band whose count is nearer 4W, to within one count
//     (0.195 % of fvco); a band next to TRIM_BAND's edge can land either side: at slow code 3 or 7
//     (4.43 against about 5.5 MHz).
//   - the band step itself, as the oscillator-gain proxy: Kvco at the locked ctl follows the
//     varactor's curve (typ 195 MHz/V at 0.73 V), not seen by the step; up to about 10 % between
//     bands.
//   - the detector gain: not measured at all. Its effective transconductance (kss over the held
//     slope) spreads by a factor of about 2 over the corners and crossings, and a lower code does
//     not lower it at every corner (docs/notes/loop-bandwidth-settled-pump.md).
// When it moves: AFTER LOCK ONLY (go high: the sequencer's TRIM state, entered from LOCKED once the
// helper's shut-off is LOL_BLANK clk cycles old): ptrim moves one code every MOVE_CYCLES clk cycles
// from PTRIM_OVR toward the target; trim_done when it is there. Until the trim starts ptrim follows
// PTRIM_OVR, whose reset value is the acquisition code PTRIM_ACQ: the bank search, the helper loop
// (FLL) and the sub-sampling loop's acquisition (SS) all run at that fixed code, which the loop
// model chose for the best worst-case cold lock over the corners. One code every MOVE_CYCLES
// (16 clk cycles, about 0.2 us) moves the pump's charge per cycle in small steps; its zero (the
// locked phase) moves with the code by some tenths of a ps a code (at slow, ctl 0.7 V, +4.1 ps at
// code 6 and +4.7 ps at code 3: docs/notes/loop-bandwidth-settled-pump.md). A loss of lock during
// the trim is still detected and sends the loop back to FLL at the code reached; the trim
// finishes after the relock.
// (It was a least-squares fit of the band step over the search's windows, a serial multiplier, a
// restoring divider and a 16-entry table that was flat at code 7 where the three corners land:
// 1976 cells, 51 % of the logic, for the same three codes: docs/notes/logic-trim-honest.md.)
module nossclk_trim #(
    parameter int          MOVE_CYCLES = 16,
    parameter logic [3:0]  TRIM_CODE   = 4'd7,
    parameter logic [3:0]  TRIM_CODE_LOW = 4'd3,   // at or below TRIM_BAND: the rule above
    parameter logic [3:0]  PTRIM_ACQ            // PTRIM_OVR's reset value (no default: the top sets it)
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       clear,       // one pulse at each start: forget the step and the trim
    input  logic       calc,        // one pulse when the search is done (step_in valid)
    input  logic [7:0] step_in,     // the search's band step at its window, counts
    input  logic [3:0] bank,        // the search's final band (valid with calc)
    input  logic [3:0] log2w,       // the search's window (held from its start), 4..10
    input  logic [3:0] trim_band,   // TRIM_BAND: the highest band code trimmed to TRIM_CODE_LOW
    input  logic [3:0] ptrim_ovr,
    input  logic       go,          // the sequencer's TRIM state (after lock)
    output logic [3:0] ptrim_q,
    output logic [7:0] step,        // the step taken to W = 128, saturating at 255 (STEP)
    output logic       trim_ready,  // the target is set from a step
    output logic       trim_done,
    output logic       trim_sat     // the step did not fall: the target is PTRIM_OVR
);
  // the step taken to W = 128 for STEP: step_in x 2^(7 - log2w)
  logic [13:0] step_w10, step_w7;
  assign step_w10 = {step_in, 6'b0} >> (log2w - 4'd4);
  assign step_w7  = step_w10 >> 3;

  logic [3:0] target, move_cnt;
  logic       started;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step       <= '0;
      target     <= PTRIM_ACQ;
      trim_ready <= 1'b0;
      trim_sat   <= 1'b0;
      trim_done  <= 1'b0;
      started    <= 1'b0;
      move_cnt   <= '0;
      ptrim_q    <= PTRIM_ACQ;
    end else if (clear) begin
      step       <= '0;
      trim_ready <= 1'b0;
      trim_sat   <= 1'b0;
      trim_done  <= 1'b0;
      started    <= 1'b0;
      move_cnt   <= '0;
      ptrim_q    <= ptrim_ovr;
    end else begin
      if (calc) begin
        step       <= (|step_w7[13:8]) ? 8'hFF : step_w7[7:0];
        trim_sat   <= (step_in == 8'd0);
        target     <= (step_in == 8'd0) ? ptrim_ovr : (bank <= trim_band) ? TRIM_CODE_LOW : TRIM_CODE;
        trim_ready <= 1'b1;
      end
      // move toward the target, one code each MOVE_CYCLES cycles
      if (!started) ptrim_q <= ptrim_ovr;
      if (go && trim_ready) begin
        if (!started) begin
          started  <= 1'b1;
          move_cnt <= 4'(MOVE_CYCLES - 1);
          if (ptrim_q == target) trim_done <= 1'b1;
        end else if (!trim_done) begin
          if (ptrim_q == target) begin
            trim_done <= 1'b1;
          end else if (move_cnt == 4'd0) begin
            move_cnt <= 4'(MOVE_CYCLES - 1);
            if (ptrim_q < target) ptrim_q <= ptrim_q + 4'd1;
            else ptrim_q <= ptrim_q - 4'd1;
          end else begin
            move_cnt <= move_cnt - 4'd1;
          end
        end
      end
    end
  end
endmodule
