// Bench: the model around the Verilated logic: the cold start (lock_us, then the trim) and the
// logic's self-checking bench (its cases close their loops around the event model).
#pragma once
#include <memory>
#include <string>
#include <vector>

#include "loop.h"
#include "params.h"
#include "vlogic.h"

namespace nossclk {

enum Reg : uint8_t {
  R_CTRL = 0, R_BANK_OVR = 1, R_PTRIM_OVR = 2, R_LOCK_CNT = 3, R_LOL_CNT = 4, R_LOG2W = 5, R_TRIM_BAND = 6,
  R_FLL_WAIT = 7, R_STATUS = 8, R_BANK = 9, R_PTRIM = 10, R_COUNT_LO = 11, R_COUNT_HI = 12, R_STATE = 13,
  R_STEP = 14, R_LOL_EVENTS = 15
};
enum Status : uint8_t { S_LOCK = 1, S_LOL = 2, S_NO_BAND = 4, S_SEARCH_DONE = 8, S_TRIM_DONE = 16, S_TRIM_SAT = 32 };
enum State : uint8_t { ST_IDLE = 0, ST_SEARCH = 1, ST_FAIL = 2, ST_FLL = 3, ST_SS = 4, ST_LOCKED = 5, ST_TRIM = 6 };
// STATE's bit 4: acq_timeout (no lock within the acquisition time-out); bits 3..0 the state
constexpr uint8_t STATE_ACQ_TIMEOUT = 16;

// Checks the helper order at every change of fll_en or div_en: fll_en never high without
// div_en; fll_en rises only after div_en has been high for 2 clk cycles or more; div_en falls
// only after fll_en has been low for 2 or more.
struct OrderCheck {
  long checked = 0, violations = 0;
  long div_rise = -1000000, fll_fall = -1000000;
  std::vector<std::string> notes;
  void see(const Transition& tr);
};

class Harness {
 public:
  explicit Harness(const Params& p);
  Loop& loop() { return loop_; }
  OrderCheck& order() { return order_; }
  // power-on: ctl and the C1 node discharged (ctl0), reset low for 20 ns, then released
  void power_on(double ctl0 = 0.0, double reset_s = 20e-9);
  double t_release() const { return t_rel_; }
  uint8_t reg(uint8_t a) { return loop_.read_reg(a); }
  uint8_t state() { return loop_.read_reg(R_STATE) & 0x0F; }  // STATE bits 3..0
  void write(uint8_t a, uint8_t d) { loop_.write_reg(a, d); }
  void flush_writes(double t_max);  // run until the queued writes are done
  bool run_until_lock(double t_max);
  bool run_until_status(uint8_t mask, double t_max);
  bool run_until_state(uint8_t st, double t_max);
  double t_lock_rise() const { return t_lock_rise_; }
  double t_lol_rise() const { return t_lol_rise_; }
  long lock_rises() const { return lock_rises_; }

 private:
  const Params& p_;
  VLogic logic_;
  Loop loop_;
  OrderCheck order_;
  double t_rel_ = 0, t_lock_rise_ = -1, t_lol_rise_ = -1;
  long lock_rises_ = 0;
  bool lock_prev_ = false, lol_prev_ = false;
};

struct CaseResult {
  std::string name;
  bool ran = false;
  std::vector<std::string> failures;
  std::vector<std::string> notes;
  std::vector<std::string> misses;  // listed misses that still miss: printed, not failures
};

// The logic bench: every case, with the params of typ, slow and fast; with kick (the params of
// typ, slow and fast of another run, all three or none) also the kick table's cases on those.
std::vector<CaseResult> logic_bench(const Params& typ, const Params& slow, const Params& fast,
                                    const Params* kick_typ = nullptr, const Params* kick_slow = nullptr,
                                    const Params* kick_fast = nullptr);

struct ColdStart {
  bool locked = false, trimmed = false;
  double lock_us = 0;
  int bank = -1, ptrim = -1;
  int ptrim_lock = -1;  // the pulser's code when lock rose (the acquisition's: PTRIM_OVR's reset, PTRIM_ACQ)
  uint8_t status = 0, step = 0;
  double ctl = 0, tail_err_ps = 0;
  double fvco = 0;
};
// div_offset: oscillator cycles from the divider's start to its first rising edge (its start phase)
ColdStart cold_start(const Params& p, double t_max = 60e-6, double div_offset = 16.0);

// The loop's answer to a frequency kick of the oscillator (df for dur, 15 us after the lock, the
// trim done; LOL_CNT written unless lol_cnt < 0): ss_win as the logic reads it (at each clk rising
// edge) from the kick's start to 3 us after its end, the cycle slips, and the lol pin. With answer
// false the logic's outputs are held from the kick on (Loop::hold_controls): the loop's own answer,
// and the logic's verdict on it; with answer true the logic acts on its loss of lock.
struct KickResponse {
  bool locked = false;     // locked and trimmed before the kick
  int longest_run = 0;     // the longest run of consecutive reads out of the window (clk cycles)
  int out_reads = 0;       // reads out of the window in all
  int peak_score = 0;      // the largest of (reads out - reads in / 2), floored at 0, in half reads
  double peak_err_ps = 0;  // the largest |error| at a sampling instant
  long slips = 0;          // oscillator cycles between the crossing held 3 us after and before
  long slips_in = 0;       // the same at the offset's end (the last read before it)
  double t_slip_in = -1;   // the first read after the kick's start with a cycle slipped (s), -1: none
  double t_slip_after = -1;  // the first read after the offset's end with a cycle slipped since it (s)
  bool lock_held = false;  // the lock pin never fell
  double t_lol = -1;       // the lol pin's rise after the kick's start (s), -1 if it did not rise
};
// trace: if not empty, a file written with one line a clk read (t_us from the kick's start, the
// read, the error at the last sampling instant in ps, ctl, the score of half reads, the lol pin,
// the cycles slipped since the kick)
KickResponse kick_response(const Params& p, double df, double dur, int lol_cnt = -1, bool answer = false,
                           const std::string& trace = "");

}  // namespace nossclk
