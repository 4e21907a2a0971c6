// VLogic: the Verilated logic (rtl/nossclk_ctrl.sv, Verilated into build/model/vl by the Makefile).
#pragma once
#include "logic.h"

namespace nossclk {

class VLogic : public Logic {
 public:
  VLogic();
  ~VLogic() override;
  VLogic(const VLogic&) = delete;
  VLogic& operator=(const VLogic&) = delete;
  void eval(LogicPins& pins) override;

 private:
  struct Impl;
  Impl* impl_;
};

}  // namespace nossclk
