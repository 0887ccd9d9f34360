// Calibration logic testbench

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <functional>
#include <memory>
#include <string>
#include <vector>

#include <verilated.h>

#include "Vwg_cal.h"

namespace {

// Calibration levels and trim law
constexpr double kCalInput = 0.200;
constexpr double kCompareLevel = 0.400;
constexpr double kTrimBase = 0.87;
constexpr double kTrimStep = 0.00858;
constexpr int kCodeMid = 16;
constexpr int kCodeMax = 31;
constexpr int kSettlePeriods = 24;
constexpr int kEdgeLimit = 60 + kSettlePeriods;

struct Case {
  std::string label;
  double scale;
  double vos_out;
  double vos_cmp;
  double signal;
};

struct Outputs {
  int code;
  bool done;
  bool cal_sel;
  bool pol;
  bool cmp_en;
};

double gain(double scale, int code) {
  return 1.0 + scale / (kTrimBase + kTrimStep * code);
}

double scale_for_gain_at(double gain_target, double code) {
  return (gain_target - 1.0) * (kTrimBase + kTrimStep * code);
}

int ideal_code(double scale) {
  int best = 0;
  for (int code = 1; code <= kCodeMax; ++code)
    if (std::fabs(gain(scale, code) - 2.0) < std::fabs(gain(scale, best) - 2.0)) best = code;
  return best;
}

std::string millivolts(double volts) {
  char text[32];
  if (volts == 0.0)
    std::snprintf(text, sizeof text, "0 mV");
  else
    std::snprintf(text, sizeof text, "%+.0f mV", volts * 1e3);
  return text;
}

// Count checks and failures
struct Tally {
  int checks = 0;
  int failures = 0;

  void check(bool ok, const std::string &what) {
    ++checks;
    if (!ok) {
      ++failures;
      std::printf("  FAIL: %s\n", what.c_str());
      std::fflush(stdout);
    }
  }
};

Tally tally;

// Start every register from a seeded random value
std::unique_ptr<VerilatedContext> make_context() {
  auto context = std::make_unique<VerilatedContext>();
  context->randReset(2);
  context->randSeed(12345);
  return context;
}

// Drive the design and its clock
class Harness {
 public:
  Harness() : context_(make_context()), dut_(new Vwg_cal{context_.get()}) {
    dut_->clk = 0;
    dut_->reset = 0;
    dut_->start = 0;
    dut_->dec = 0;
    dut_->eval();
  }

  ~Harness() { dut_->final(); }

  Outputs outputs() const {
    return {dut_->code, dut_->done != 0, dut_->cal_sel != 0, dut_->pol != 0, dut_->cmp_en != 0};
  }

  void set_reset(bool level) {
    dut_->reset = level;
    dut_->eval();
  }

  void set_start(bool level) {
    dut_->start = level;
    dut_->eval();
  }

  Outputs rise(bool dec) {
    dut_->dec = dec;
    dut_->clk = 1;
    dut_->eval();
    return outputs();
  }

  void fall() {
    dut_->clk = 0;
    dut_->eval();
  }

  Outputs cycle(bool dec) {
    Outputs after = rise(dec);
    fall();
    return after;
  }

 private:
  std::unique_ptr<VerilatedContext> context_;
  std::unique_ptr<Vwg_cal> dut_;
};

// Model channel 1 and the comparator cycle by cycle
// The channel amplifies in ph2 what it sampled in the ph1 before, with the
// code applied at that ph2's rising edge. The comparator fires when ph2
// falls and its latch holds the decision to the next rising edge.
class Channel {
 public:
  explicit Channel(const Case &c) : case_(c), held_vid_(c.signal), held_vref_(-kCompareLevel) {}

  bool decision() const { return latch_; }

  void amplify(const Outputs &now) {
    double vod = -gain(case_.scale, now.code) * held_vid_ + case_.vos_out;
    if (now.cmp_en) latch_ = vod - held_vref_ + case_.vos_cmp > 0.0;
  }

  void sample(const Outputs &now) {
    if (now.cal_sel)
      held_vid_ = now.pol ? -kCalInput : kCalInput;
    else
      held_vid_ = case_.signal;
    held_vref_ = now.pol ? kCompareLevel : -kCompareLevel;
  }

 private:
  const Case &case_;
  double held_vid_;
  double held_vref_;
  bool latch_ = false;
};

Outputs model_cycle(Harness &harness, Channel &channel) {
  Outputs after = harness.rise(channel.decision());
  channel.amplify(after);
  harness.fall();
  channel.sample(after);
  return after;
}

// Predict each search from the analog model alone
// In polarity 0 a high gain drives vod below the reference, in polarity 1
// above it, whatever the logic does with the decision.
double comparator_input(const Case &c, int code, bool pol) {
  double vid = pol ? -kCalInput : kCalInput;
  double vref = pol ? kCompareLevel : -kCompareLevel;
  return -gain(c.scale, code) * vid + c.vos_out - vref + c.vos_cmp;
}

bool gain_high(const Case &c, int code, bool pol) {
  double input = comparator_input(c, code, pol);
  return pol ? input > 0.0 : input < 0.0;
}

int expected_search(const Case &c, bool pol) {
  int count = 0;
  for (int code = 1; code <= kCodeMax; ++code)
    if (gain_high(c, code, pol)) ++count;
  return count;
}

std::string clip_reason(const Case &c) {
  std::string reason;
  for (bool pol : {false, true}) {
    int result = expected_search(c, pol);
    const char *name = pol ? "B" : "A";
    std::string part;
    if (result == kCodeMax)
      part = std::string("search ") + name + " clips at 31";
    else if (result == 0 && !gain_high(c, 0, pol))
      part = std::string("search ") + name + " clips at 0";
    if (!part.empty()) reason += (reason.empty() ? "" : ", ") + part;
  }
  return reason;
}

// Reset, start and run to done
struct Run {
  bool finished = false;
  int e0 = -1;
  std::vector<Outputs> trace;
};

void power_up(Harness &harness) {
  harness.set_reset(true);
  for (int i = 0; i < 3; ++i) harness.cycle(false);
  harness.set_reset(false);
  for (int i = 0; i < 4; ++i) harness.cycle(false);
}

Run calibrate(Harness &harness, Channel &channel) {
  Run run;
  harness.set_start(true);
  for (int i = 0; i < kEdgeLimit && !run.finished; ++i) {
    Outputs after = model_cycle(harness, channel);
    if (run.e0 < 0 && after.cal_sel) run.e0 = static_cast<int>(run.trace.size());
    run.trace.push_back(after);
    run.finished = after.done;
  }
  return run;
}

Run forced_calibration(const std::function<bool(int)> &decision_at) {
  Harness harness;
  power_up(harness);
  harness.set_start(true);
  Run run;
  for (int i = 0; i < kEdgeLimit && !run.finished; ++i) {
    bool dec = run.e0 >= 0 ? decision_at(i - run.e0) : false;
    Outputs after = harness.cycle(dec);
    if (run.e0 < 0 && after.cal_sel) run.e0 = i;
    run.trace.push_back(after);
    run.finished = after.done;
  }
  return run;
}

bool at_reset_values(const Outputs &o) {
  return o.code == kCodeMid && !o.done && !o.cal_sel && !o.pol && !o.cmp_en;
}

std::string edge_name(int n) { return "E" + std::to_string(n); }

// Check reset values and start synchronisation
void test_reset_and_start() {
  int before = tally.checks;
  int failed = tally.failures;
  std::printf("reset and start\n");

  Harness harness;
  harness.set_reset(true);
  Outputs o = harness.outputs();
  tally.check(o.code == kCodeMid, "code is 16 on reset without a clock edge");
  tally.check(!o.done, "done is low on reset");
  tally.check(!o.cal_sel, "cal_sel is low on reset");
  tally.check(!o.pol, "pol is low on reset");
  tally.check(!o.cmp_en, "cmp_en is low on reset");

  bool held = true;
  harness.set_start(true);
  for (int i = 0; i < 6; ++i) held = held && at_reset_values(harness.cycle(i % 2 == 0));
  tally.check(held, "outputs hold their reset values while reset is high and the clock runs");

  harness.set_reset(false);
  int edge = 0;
  while (edge < 20 + kSettlePeriods && !harness.cycle(false).cal_sel) ++edge;
  tally.check(edge + 1 == 5 + kSettlePeriods,
              "with start high, cal_sel rises on edge " + std::to_string(5 + kSettlePeriods) +
                  " after reset is released, the fifth plus the bias wait (seen on edge " + std::to_string(edge + 1) + ")");

  Harness idle;
  idle.set_reset(true);
  idle.cycle(false);
  idle.set_reset(false);
  bool quiet = true;
  for (int i = 0; i < 20; ++i) quiet = quiet && at_reset_values(idle.cycle(i % 3 == 0));
  tally.check(quiet, "with start low, the logic stays idle at its reset values");

  idle.set_start(true);
  edge = 0;
  bool waiting = true;
  Outputs seen{};
  while (edge < 20 + kSettlePeriods && !(seen = idle.cycle(edge % 2 == 0)).cal_sel) {
    waiting = waiting && at_reset_values(seen);
    ++edge;
  }
  tally.check(edge + 1 == 3 + kSettlePeriods, "start rising while idle is seen on the third edge and cal_sel follows the "
                                              "bias wait, on edge " + std::to_string(3 + kSettlePeriods) +
                                                  " (seen on edge " + std::to_string(edge + 1) + ")");
  tally.check(waiting, "outputs keep their reset values during the bias wait, whatever the decisions");

  // Restart the wait on a reset inside it
  Harness rewait;
  rewait.set_reset(true);
  rewait.cycle(false);
  rewait.set_reset(false);
  rewait.set_start(true);
  for (int i = 0; i < 2 + kSettlePeriods / 2; ++i) rewait.cycle(false);
  rewait.set_reset(true);
  rewait.cycle(false);
  rewait.set_reset(false);
  edge = 0;
  while (edge < 20 + kSettlePeriods && !rewait.cycle(false).cal_sel) ++edge;
  tally.check(edge + 1 == 5 + kSettlePeriods, "a reset inside the bias wait starts the whole wait again (cal_sel on edge " +
                                                  std::to_string(edge + 1) + " after release, expected " +
                                                  std::to_string(5 + kSettlePeriods) + ")");

  std::printf("  %d checks, %d failed\n", tally.checks - before, tally.failures - failed);
}

// Check the output timing from E0 to E12
void test_sequence() {
  int before = tally.checks;
  int failed = tally.failures;
  Case c{"sequence", scale_for_gain_at(2.0, 11.3), 0.004, -0.003, -0.250};
  std::printf("sequence E0 to E12 (ideal code %d)\n", ideal_code(c.scale));

  Harness harness;
  Channel channel(c);
  power_up(harness);
  Run run = calibrate(harness, channel);
  bool complete = run.finished && run.e0 >= 0 && static_cast<int>(run.trace.size()) == run.e0 + 13;
  tally.check(complete, "done rises on E12, twelve edges after cal_sel");
  if (!complete) {
    std::printf("  %d checks, %d failed\n", tally.checks - before, tally.failures - failed);
    return;
  }

  for (int n = 0; n <= 12; ++n) {
    const Outputs &o = run.trace[run.e0 + n];
    bool searching = n < 12;
    bool pol_expected = n >= 6 && n < 12;
    tally.check(o.cal_sel == searching, "cal_sel at " + edge_name(n));
    tally.check(o.cmp_en == searching, "cmp_en at " + edge_name(n));
    tally.check(o.pol == pol_expected, "pol at " + edge_name(n));
    tally.check(o.done == !searching, "done at " + edge_name(n));
  }

  const Outputs *e = &run.trace[run.e0];
  tally.check(e[0].code == kCodeMid, "code unchanged at E0");
  tally.check(e[1].code == kCodeMid, "first trial of search A is 16 at E1");
  tally.check(e[7].code == kCodeMid, "first trial of search B is 16 at E7");
  for (int base : {1, 7}) {
    for (int step = 1; step <= 4; ++step) {
      int trial_bit = 4 - step;
      int code = e[base + step].code;
      int previous = e[base + step - 1].code;
      bool ok = ((code >> trial_bit) & 1) && (code & ((1 << trial_bit) - 1)) == 0 &&
                (code >> (trial_bit + 2)) == (previous >> (trial_bit + 2));
      tally.check(ok, "trial bit " + std::to_string(trial_bit) + " set at " + edge_name(base + step));
    }
  }
  int code_a = expected_search(c, false);
  int code_b = expected_search(c, true);
  tally.check(e[6].code == code_a, "search A result applied at E6 (" + std::to_string(e[6].code) + ", model " +
                                       std::to_string(code_a) + ")");
  tally.check(e[12].code == ((e[6].code + code_b + 1) >> 1), "average applied at E12");

  // Hold after done while start falls and rises again
  Outputs last = e[12];
  bool code_held = true, done_held = true, pol_held = true, cmp_held = true, sel_held = true;
  for (int i = 0; i < 40; ++i) {
    if (i == 5) harness.set_start(false);
    if (i == 15) harness.set_start(true);
    Outputs o = harness.cycle(i % 3 == 1);
    code_held = code_held && o.code == last.code;
    done_held = done_held && o.done;
    pol_held = pol_held && !o.pol;
    cmp_held = cmp_held && !o.cmp_en;
    sel_held = sel_held && !o.cal_sel;
  }
  tally.check(code_held, "code held after done");
  tally.check(done_held, "done held high after done");
  tally.check(pol_held, "pol held low after done");
  tally.check(cmp_held, "cmp_en held low after done");
  tally.check(sel_held, "start ignored after done");

  std::printf("  %d checks, %d failed\n", tally.checks - before, tally.failures - failed);
}

// Check forced decision patterns
struct Pattern {
  std::string name;
  std::vector<int> ones;
  int code_a;
  int code_final;
};

void test_decisions() {
  int before = tally.checks;
  int failed = tally.failures;
  std::printf("forced decisions\n");

  const std::vector<Pattern> patterns = {
      {"all decisions 0", {}, 31, 16},
      {"all decisions 1", {1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12}, 0, 16},
      {"1 only on the discarded edges E1 and E7", {1, 7}, 31, 16},
      {"1 on every edge but E1 and E7", {2, 3, 4, 5, 6, 8, 9, 10, 11, 12}, 0, 16},
      {"1 at E2 only", {2}, 15, 8},
      {"1 at E6 only", {6}, 30, 15},
      {"1 at E8 only", {8}, 31, 24},
      {"1 at E12 only", {12}, 31, 16},
      {"1 at E2, E4, E6, E9 and E11", {2, 4, 6, 9, 11}, 10, 10},
      {"1 at E3, E5, E8, E10 and E12", {3, 5, 8, 10, 12}, 21, 21},
  };

  for (const Pattern &p : patterns) {
    Run run = forced_calibration([&p](int n) {
      for (int one : p.ones)
        if (one == n) return true;
      return false;
    });
    bool complete = run.finished && run.e0 >= 0 && static_cast<int>(run.trace.size()) >= run.e0 + 13;
    int code_a = complete ? run.trace[run.e0 + 6].code : -1;
    int code_final = complete ? run.trace[run.e0 + 12].code : -1;
    tally.check(code_a == p.code_a,
                p.name + ": search A ends at " + std::to_string(code_a) + ", expected " + std::to_string(p.code_a));
    tally.check(code_final == p.code_final, p.name + ": final code " + std::to_string(code_final) + ", expected " +
                                                std::to_string(p.code_final));
  }

  std::printf("  %d checks, %d failed\n", tally.checks - before, tally.failures - failed);
}

// Check reset during calibration and after done
void test_reset_midway() {
  int before = tally.checks;
  int failed = tally.failures;
  std::printf("reset during calibration\n");

  Case c{"restart", scale_for_gain_at(2.0, 20.6), -0.006, 0.008, 0.250};
  int expected = (expected_search(c, false) + expected_search(c, true) + 1) >> 1;

  for (int n = 0; n <= 13; ++n) {
    std::string where = n <= 12 ? "after " + edge_name(n) : "after done";
    Harness harness;
    Channel channel(c);
    power_up(harness);
    harness.set_start(true);
    int seen = -1;
    int limit = n <= 12 ? n : 17;
    for (int i = 0; i < kEdgeLimit; ++i) {
      Outputs o = model_cycle(harness, channel);
      if (seen < 0 && o.cal_sel) seen = 0;
      else if (seen >= 0) ++seen;
      if (seen == limit) break;
    }
    harness.set_reset(true);
    tally.check(at_reset_values(harness.outputs()), "reset " + where + " gives the reset values at once");

    for (int i = 0; i < 3; ++i) model_cycle(harness, channel);
    harness.set_reset(false);
    int release_edges = 0;
    Outputs o{};
    bool started = false;
    for (int i = 0; i < kEdgeLimit; ++i) {
      o = model_cycle(harness, channel);
      ++release_edges;
      started = started || o.cal_sel;
      if (o.done) break;
    }
    tally.check(started && o.done && o.code == expected && release_edges == 17 + kSettlePeriods,
                "restart " + where + ": code " + std::to_string(o.code) + ", expected " + std::to_string(expected) +
                    ", done on edge " + std::to_string(release_edges) + " after release, expected " +
                    std::to_string(17 + kSettlePeriods));
  }

  Harness harness;
  Channel channel(c);
  power_up(harness);
  harness.set_start(true);
  for (int i = 0; i < 8 + kSettlePeriods; ++i) model_cycle(harness, channel);
  harness.set_reset(true);
  harness.set_start(false);
  model_cycle(harness, channel);
  harness.set_reset(false);
  bool idle = true;
  for (int i = 0; i < 20; ++i) idle = idle && at_reset_values(model_cycle(harness, channel));
  tally.check(idle, "reset during calibration with start low leaves the logic idle");

  Harness dropped;
  Channel dropped_channel(c);
  power_up(dropped);
  dropped.set_start(true);
  Outputs o{};
  for (int i = 0; i < kEdgeLimit; ++i) {
    o = model_cycle(dropped, dropped_channel);
    if (i == 6 + kSettlePeriods) dropped.set_start(false);
    if (o.done) break;
  }
  tally.check(o.done && o.code == expected, "calibration completes when start falls midway");

  std::printf("  %d checks, %d failed\n", tally.checks - before, tally.failures - failed);
}

// Run the calibration cases
std::vector<std::string> listed;

void run_case(const Case &c, bool always_listed, const std::string &listed_reason, int &low, int &high, int &passed) {
  Harness harness;
  Channel channel(c);
  power_up(harness);
  Run run = calibrate(harness, channel);
  int code = run.finished ? run.trace.back().code : -1;
  int ideal = ideal_code(c.scale);
  int code_a = expected_search(c, false);
  int code_b = expected_search(c, true);
  int predicted = (code_a + code_b + 1) >> 1;
  std::string reason = clip_reason(c);
  bool expected_miss = std::abs(predicted - ideal) > 1 && !reason.empty();
  bool within = run.finished && std::abs(code - ideal) <= 1;

  std::string name = c.label + ", vos_out " + millivolts(c.vos_out) + ", vos_cmp " + millivolts(c.vos_cmp) +
                     ", signal " + millivolts(c.signal);

  tally.check(run.finished && code == predicted,
              name + ": code " + std::to_string(code) + " against the model's searches " + std::to_string(code_a) +
                  " and " + std::to_string(code_b) + " (" + std::to_string(predicted) + ")");

  if (always_listed || expected_miss) {
    char text[400];
    std::snprintf(text, sizeof text, "  listed miss: %s: code %d against ideal %d, %s (%s)", name.c_str(), code, ideal,
                  within ? "passes" : "misses",
                  always_listed ? listed_reason.c_str() : ("offset beyond the trim range, " + reason).c_str());
    listed.push_back(text);
  } else {
    tally.check(within,
                name + ": code " + std::to_string(code) + " within one code of ideal " + std::to_string(ideal));
  }

  if (run.finished) {
    low = std::min(low, code);
    high = std::max(high, code);
  }
  if (within) ++passed;
}

void test_cases() {
  int before = tally.checks;
  int failed = tally.failures;
  std::printf("calibration cases\n");

  struct Gain {
    std::string label;
    double scale;
  };
  std::vector<Gain> gains;
  char text[120];

  // Place the gain of 2 between codes so that no decision sits on a tie
  for (int code : {4, 16, 28}) {
    for (double offset : {-0.3, 0.3}) {
      std::snprintf(text, sizeof text, "gain 2 at code %.1f", code + offset);
      gains.push_back({text, scale_for_gain_at(2.0, code + offset)});
    }
  }
  std::vector<double> untrimmed = {1.92, 2.08};
  for (int i = 0; i < 16; ++i) untrimmed.push_back(1.925 + 0.01 * i);
  for (double g : untrimmed) {
    std::snprintf(text, sizeof text, "untrimmed gain %.3f", g);
    gains.push_back({text, scale_for_gain_at(g, kCodeMid)});
  }

  for (const Gain &g : gains) {
    int low = kCodeMax + 1, high = -1, passed = 0, runs = 0;
    int listed_before = static_cast<int>(listed.size());
    for (double vos_out : {-0.010, 0.0, 0.010})
      for (double vos_cmp : {-0.010, 0.0, 0.010})
        for (double signal : {-0.250, 0.250}) {
          run_case({g.label, g.scale, vos_out, vos_cmp, signal}, false, "", low, high, passed);
          ++runs;
        }
    std::printf("%s (ideal code %d): %d runs, codes %d to %d, %d within one code, %d listed\n", g.label.c_str(),
                ideal_code(g.scale), runs, low, high, passed, static_cast<int>(listed.size()) - listed_before);
    std::fflush(stdout);
  }

  std::printf("  %d checks, %d failed\n", tally.checks - before, tally.failures - failed);
}

void test_listed_case() {
  std::printf("listed case\n");
  int low = kCodeMax + 1, high = -1, passed = 0;
  Case c{"untrimmed gain 2.090", scale_for_gain_at(2.09, kCodeMid), 0.006, 0.015, -0.250};
  run_case(c, true, "the trim range is too small for this combined offset, so one search clips", low, high, passed);
  std::printf("%s\n", listed.back().c_str());
  if (passed)
    std::printf("  this case is listed as a miss but passes\n");
}

}  // namespace

int main(int argc, char **argv) {
  Verilated::commandArgs(argc, argv);
  std::printf("wg_cal testbench, Verilator %s\n", Verilated::productVersion());
  std::fflush(stdout);

  test_reset_and_start();
  test_sequence();
  test_decisions();
  test_reset_midway();
  test_cases();
  test_listed_case();

  std::printf("listed misses\n");
  for (const std::string &line : listed) std::printf("%s\n", line.c_str());
  std::printf("listed_misses = %d\n", static_cast<int>(listed.size()));
  std::printf("failures = %d\n", tally.failures);
  std::printf("checks = %d\n", tally.checks);
  return tally.failures == 0 ? 0 : 1;
}
