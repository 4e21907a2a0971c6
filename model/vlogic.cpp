// VLogic: the Verilated nossclk_ctrl (rtl/nossclk_ctrl.sv) behind the Logic interface.
#include "vlogic.h"

#include "Vnossclk_ctrl.h"
#include "verilated.h"

namespace nossclk {

struct VLogic::Impl {
  VerilatedContext ctx;
  Vnossclk_ctrl top{&ctx};
};

VLogic::VLogic() : impl_(new Impl) {}
VLogic::~VLogic() {
  impl_->top.final();
  delete impl_;
}

void VLogic::eval(LogicPins& p) {
  auto& t = impl_->top;
  t.clk = p.clk;
  t.rst_n = p.rst_n;
  t.fb_clk = p.fb_clk;
  t.ss_win = p.ss_win;
  t.reg_addr = p.reg_addr & 0xF;
  t.reg_wdata = p.reg_wdata;
  t.reg_we = p.reg_we;
  t.eval();
  p.bank = t.bank;
  p.ptrim = t.ptrim;
  p.ss_en = t.ss_en;
  p.fll_en = t.fll_en;
  p.div_en = t.div_en;
  p.hold = t.hold;
  p.lock = t.lock;
  p.lol = t.lol;
  p.reg_rdata = t.reg_rdata;
}

}  // namespace nossclk
