#include "logic.h"

#include <algorithm>

#include "Vchetrack_ctrl.h"
#include "Vchetrack_ctrl___024root.h"
#include "verilated.h"

Logic::Logic() : context_(std::make_unique<VerilatedContext>()), top_(std::make_unique<Vchetrack_ctrl>(context_.get())) {
  top_->ref_clk = 0;
  top_->rst_n = 1;
  top_->div_clk = 0;
  top_->psel = top_->penable = top_->pwrite = 0;
  top_->paddr = 0;
  top_->pwdata = 0;
  top_->eval();
}

Logic::~Logic() { top_->final(); }

void Logic::clock(bool level) {
  top_->ref_clk = level;
  top_->eval();
  evaluations_++;
  falling_ = false;
}

// no flop takes the falling reference edge, so the fall is evaluated with the next div_clk edge, or
// alone if none comes before the rising edge
void Logic::fall() {
  top_->ref_clk = 0;
  falling_ = true;
}

void Logic::settle_fall() {
  if (!falling_) return;
  top_->eval();
  evaluations_++;
  falling_ = false;
}

void Logic::div_clk(bool level) {
  top_->div_clk = level;
  top_->eval();
  evaluations_++;
  falling_ = false;
}

void Logic::reset(bool active) {
  top_->rst_n = !active;
  top_->eval();
}

void Logic::bus(bool select, bool enable, bool write, uint8_t address, uint32_t data) {
  top_->psel = select;
  top_->penable = enable;
  top_->pwrite = write;
  top_->paddr = address;
  top_->pwdata = data;
  top_->eval();
}

uint32_t Logic::bus_read() { return top_->prdata; }

int Logic::band() const { return top_->band; }
unsigned Logic::dac_m() const { return top_->dac_m; }
unsigned Logic::dac_r() const { return top_->dac_r; }
int Logic::fine_m() const { return top_->fine_m; }
int Logic::fine_r() const { return top_->fine_r; }
bool Logic::en_bias() const { return top_->en_bias; }
bool Logic::en_main() const { return top_->en_main; }
bool Logic::en_rep() const { return top_->en_rep; }
bool Logic::en_mux() const { return top_->en_mux; }
bool Logic::sel() const { return top_->sel; }
bool Logic::en_pre() const { return top_->en_pre; }
bool Logic::inj_en() const { return top_->inj_en; }
bool Logic::lock() const { return top_->lock; }
bool Logic::fault() const { return top_->fault; }
bool Logic::win() const { return top_->win; }
unsigned Logic::count() const { return top_->count; }
bool Logic::count_done() const { return top_->count_done; }

// quiet: tracking, no window pending or running, the sequencer's timer spent; the tick itself and
// the cycle before it are evaluated
long Logic::quiet_cycles() const {
  auto *root = top_->rootp;
  constexpr int TRACKING = 5;
  if (root->chetrack_ctrl__DOT__u_seq__DOT__phase != TRACKING || root->chetrack_ctrl__DOT__u_seq__DOT__timer != 0)
    return 0;
  if (!root->chetrack_ctrl__DOT__u_track__DOT__active || root->chetrack_ctrl__DOT__u_track__DOT__periodic_off ||
      root->chetrack_ctrl__DOT__u_track__DOT__state != 0 || root->chetrack_ctrl__DOT__u_track__DOT__pending ||
      root->chetrack_ctrl__DOT__u_window__DOT__state != 0)
    return 0;
  long left = static_cast<long>(root->chetrack_ctrl__DOT__u_track__DOT__period) - 1 -
              static_cast<long>(root->chetrack_ctrl__DOT__u_track__DOT__timer) - 2;
  return std::max(0L, left);
}

void Logic::skip(long cycles) {
  top_->rootp->chetrack_ctrl__DOT__u_track__DOT__timer += static_cast<uint32_t>(cycles);
  top_->eval();
}

bool Logic::fit_ok() const { return top_->rootp->chetrack_ctrl__DOT__u_fit__DOT__ok; }
uint32_t Logic::fit_inverse_gain() const { return top_->rootp->chetrack_ctrl__DOT__u_fit__DOT__ginv; }
