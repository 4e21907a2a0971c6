// Logic: the pins of nossclk_ctrl (rtl/nossclk_ctrl.sv) as the model drives and reads them.
// The model's program uses the Verilated logic (vlogic.cpp); the model's own tests drive the
// controls directly and use no logic at all.
#pragma once
#include <cstdint>

namespace nossclk {

struct LogicPins {
  // inputs of the logic
  bool clk = false, rst_n = false, fb_clk = false, ss_win = false;
  uint8_t reg_addr = 0, reg_wdata = 0;
  bool reg_we = false;
  // outputs of the logic
  int bank = 0, ptrim = 0;
  bool ss_en = false, fll_en = false, div_en = false, hold = false, lock = false, lol = false;
  uint8_t reg_rdata = 0;
};

class Logic {
 public:
  virtual ~Logic() = default;
  // Apply the input pins, evaluate, and write the output pins back.
  virtual void eval(LogicPins& pins) = 0;
};

}  // namespace nossclk
