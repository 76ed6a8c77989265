// -----------------------------------------------------------------------------------------------
// tb_cal_sar.cpp  Self-checking Verilator bench of the calibration SAR
// -----------------------------------------------------------------------------------------------

#include "Vcal_sar.h"
#include "Vcal_sar___024root.h"
#include "verilated.h"

#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <memory>
#include <sstream>
#include <string>
#include <utility>
#include <vector>

// ---------------------------------------------------------------------------------------------
// Sequence
// ---------------------------------------------------------------------------------------------
// Edges count the rising edges of clk from the rise of rst_n.
constexpr int kWaitEnd      = 34;  // 2 synchroniser edges, then 32 clocks of WAIT
constexpr int kFastEnd      = 26;  // fast = 1 for the first 24 clocks of WAIT
constexpr int kCalEnSampled = 3;   // first edge that samples cal_en
constexpr int kBitEdges     = 8;   // REFRESH 4, COMPARE 4
constexpr int kSearch       = 6 * kBitEdges;
constexpr int kFinal        = 2;
constexpr int kAfter        = 16;  // periods run after done
constexpr int kMidScale     = 32;

// ---------------------------------------------------------------------------------------------
// Comparator table
// ---------------------------------------------------------------------------------------------
struct Table {
  double decision_mv = 0.0;
  std::array<double, 64> trim_mv{};
};

static bool parse_number(const std::string &text, double &value) {
  char *end = nullptr;
  value = std::strtod(text.c_str(), &end);
  return end != text.c_str() && *end == '\0' && std::isfinite(value);
}

static bool read_table(const char *path, Table &table, std::string &error) {
  std::ifstream file(path);
  if (!file) {
    error = "cannot open the comparator table " + std::string(path);
    return false;
  }
  std::string line;
  int line_number = 0;
  int rows        = -1;  // -1 until decision_mv is read
  while (std::getline(file, line)) {
    ++line_number;
    const size_t hash = line.find('#');
    if (hash != std::string::npos) line.erase(hash);
    std::istringstream fields(line);
    std::string first, second, extra;
    if (!(fields >> first)) continue;
    const std::string where = std::string(path) + " line " + std::to_string(line_number);
    if (!(fields >> second) || (fields >> extra)) {
      error = where + ": two fields expected";
      return false;
    }
    double value;
    if (!parse_number(second, value)) {
      error = where + ": not a number: " + second;
      return false;
    }
    if (rows < 0) {
      if (first != "decision_mv") {
        error = where + ": decision_mv expected first";
        return false;
      }
      table.decision_mv = value;
      rows              = 0;
      continue;
    }
    if (rows >= 64) {
      error = where + ": more than 64 codes";
      return false;
    }
    if (first != std::to_string(rows)) {
      error = where + ": code " + std::to_string(rows) + " expected, read " + first;
      return false;
    }
    table.trim_mv[rows++] = value;
  }
  if (rows != 64) {
    error = std::string(path) + ": 64 codes expected, read " + std::to_string(rows < 0 ? 0 : rows);
    return false;
  }
  if (std::fabs(table.trim_mv[kMidScale]) > 1e-9) {
    error = std::string(path) + ": trim at code 32 is not 0";
    return false;
  }
  for (int c = 1; c < 64; ++c)
    if (!(table.trim_mv[c] > table.trim_mv[c - 1])) {
      error = std::string(path) + ": trim does not rise at code " + std::to_string(c);
      return false;
    }
  return true;
}

// ---------------------------------------------------------------------------------------------
// Reference SAR
// ---------------------------------------------------------------------------------------------
// Trial code of each bit, 5 down to 0, then the final code at index 6
static std::array<int, 7> reference_trials(const Table &table, double x_mv) {
  std::array<int, 7> trial{};
  int code = 0;
  for (int k = 5; k >= 0; --k) {
    const int trial_code = code | (1 << k);
    trial[5 - k]         = trial_code;
    if (x_mv + table.trim_mv[trial_code] < table.decision_mv) code = trial_code;
  }
  trial[6] = code;
  return trial;
}

// ---------------------------------------------------------------------------------------------
// Expected outputs
// ---------------------------------------------------------------------------------------------
struct Outputs {
  int trim, cls, cph, crst, cmp_clk, cmp_en, done, fast, gclk;
};

static const char *const kNames[] = {"trim", "cls",  "cph",  "crst", "cmp_clk",
                                     "cmp_en", "done", "fast", "gclk"};

struct Schedule {
  bool cal_en   = true;
  int wait_end  = kWaitEnd;  // edge that ends WAIT
  std::array<int, 7> trial{};

  int done_edge() const { return cal_en ? wait_end + kSearch + kFinal : kWaitEnd; }

  Outputs expect(int edge, bool high) const {
    Outputs out{kMidScale, 1, 0, 1, 0, 0, 0, 0, 0};
    out.fast   = edge < kFastEnd;
    out.done   = edge >= done_edge();
    out.cmp_en = cal_en && edge >= kCalEnSampled && edge < done_edge();
    out.gclk   = high && edge <= done_edge();
    if (!cal_en) return out;

    // cls rises on the falling edge after COMPARE
    const int into = edge - wait_end;
    if (into >= kSearch) {
      out.trim = trial[6];
      if (into == kSearch && high) out.cls = 0;
      return out;
    }
    if (into < 0) return out;
    const int bit   = into / kBitEdges;
    const int clock = into % kBitEdges;
    out.trim = trial[bit];
    if (clock >= 4) {
      out.crst    = 0;
      out.cls     = 0;
      out.cph     = !(clock == 4 && high);
      out.cmp_clk = high && clock >= 6;
    } else if (clock == 0 && bit > 0 && high) {
      out.cls = 0;
    }
    return out;
  }
};

static const Outputs kReset{kMidScale, 1, 0, 1, 0, 0, 0, 1, -1};
static const Outputs kLost{kMidScale, 1, 0, 1, 0, 0, 1, 0, 0};

// ---------------------------------------------------------------------------------------------
// Harness
// ---------------------------------------------------------------------------------------------
struct Tally {
  long checks   = 0;
  long failures = 0;
  int shown     = 0;

  void check(bool ok, const std::string &what) {
    ++checks;
    if (ok) return;
    ++failures;
    if (shown++ < 40) std::fprintf(stderr, "FAIL %s\n", what.c_str());
  }
};

class Bench {
 public:
  Bench(const Table &table, Tally &tally, std::string name)
      : table_(table), tally_(tally), name_(std::move(name)) {
    context_ = std::make_unique<VerilatedContext>();
    dut_     = std::make_unique<Vcal_sar>(context_.get());
  }
  ~Bench() { dut_->final(); }

  // Power-up in reset, clock low, then two clocks in reset
  void power_on(double x_mv, bool cal_en, bool pgood) {
    x_mv_        = x_mv;
    dut_->clk    = 0;
    dut_->rst_n  = 0;
    dut_->cal_en = cal_en;
    dut_->pgood  = pgood;
    dut_->cmp    = 0;
    dut_->tout   = 0;
    in_reset_    = true;
    lost_        = false;
    high_        = false;
    evaluate("power-up");
    for (int i = 0; i < 4; ++i) half();
  }

  void release(Schedule schedule) {
    schedule_   = schedule;
    dut_->rst_n = 1;
    in_reset_   = false;
    edge_       = 0;
    if (dut_->tout) lose(false);
    evaluate(dut_->tout ? "rst_n rises with tout high" : "rst_n rises");
  }

  void assert_reset() {
    dut_->rst_n = 0;
    in_reset_   = true;
    lost_       = false;
    evaluate("rst_n falls");
  }

  void set_offset(double x_mv) { x_mv_ = x_mv; }
  void set_pgood(bool pgood) {
    dut_->pgood = pgood;
    evaluate("pgood changes");
  }

  void set_tout(bool tout) {
    dut_->tout = tout;
    if (tout && !in_reset_ && !lost_) lose(false);
    evaluate(tout ? "tout rises" : "tout falls");
  }

  void half() {
    high_     = !high_;
    dut_->clk = high_;
    if (high_ && !in_reset_) ++edge_;
    if (!high_) gclk_lost_ = 0;
    evaluate(high_ ? "rising edge" : "falling edge");
  }

  // A rising clock edge and the rise of tout in one evaluation
  void rise_with_tout() {
    high_      = true;
    dut_->clk  = 1;
    dut_->tout = 1;
    if (!in_reset_) ++edge_;
    if (!in_reset_ && !lost_) lose(true);
    evaluate("rising edge with tout");
  }

  // Clock until the sample after the given edge and phase
  void run_to(int edge, bool high) {
    if (edge < edge_) {
      std::fprintf(stderr, "%s: edge %d lies behind edge %d\n", name_.c_str(), edge, edge_);
      std::exit(3);
    }
    while (!(edge_ == edge && high_ == high)) half();
  }
  void run_to_end() { run_to(schedule_.done_edge() + kAfter, false); }

  // The clock held where it is
  void stop(int evaluations) {
    for (int i = 0; i < evaluations; ++i) evaluate("clock stopped");
  }

  void check_final(int expected) {
    tally_.check(dut_->trim == expected, name_ + ": final code " + std::to_string(dut_->trim) +
                                             ", reference " + std::to_string(expected));
  }

 private:
  Outputs read() const {
    return {dut_->trim,   dut_->cls,  dut_->cph,  dut_->crst,
            dut_->cmp_clk, dut_->cmp_en, dut_->done, dut_->fast,
            dut_->rootp->cal_sar__DOT__gclk};
  }

  // Comparator: a strobe latches the decision on the code at the pins, cleared while unpowered
  void comparator() {
    if (!dut_->cmp_en) {
      cmp_q_ = 0;
    } else if (dut_->cmp_clk && !strobe_) {
      cmp_q_ = x_mv_ + table_.trim_mv[dut_->trim & 63] < table_.decision_mv;
    }
    strobe_   = dut_->cmp_clk;
    dut_->cmp = cmp_q_;
  }

  void evaluate(const char *event) {
    context_->timeInc(1);
    dut_->eval();
    comparator();
    dut_->eval();

    const Outputs got  = read();
    Outputs want = in_reset_ ? kReset : schedule_.expect(edge_, high_);
    if (lost_) {
      want      = kLost;
      want.gclk = gclk_lost_;
    }
    const int *got_bits  = &got.trim;
    const int *want_bits = &want.trim;
    for (int i = 0; i < 9; ++i) {
      if (want_bits[i] < 0) continue;
      tally_.check(got_bits[i] == want_bits[i],
                   name_ + ": " + kNames[i] + " = " + std::to_string(got_bits[i]) +
                       ", expected " + std::to_string(want_bits[i]) + " at " + event +
                       (in_reset_ ? " in reset" : "") + (lost_ ? " lost" : "") + ", edge " +
                       std::to_string(edge_) +
                       (high_ ? " high" : " low"));
    }
  }

  // Outputs forced from here to the next rst_n fall. A clock pulse already high runs to its
  // falling edge. A rise of tout with the rising edge leaves gclk unchecked in that pulse, since
  // in silicon the gate's latch closes as its enable moves.
  void lose(bool with_edge) {
    lost_      = true;
    gclk_lost_ = with_edge ? -1 : (high_ ? schedule_.expect(edge_, high_).gclk : 0);
  }

  const Table &table_;
  Tally &tally_;
  std::string name_;
  std::unique_ptr<VerilatedContext> context_;
  std::unique_ptr<Vcal_sar> dut_;
  Schedule schedule_;
  double x_mv_   = 0.0;
  bool in_reset_ = true;
  bool lost_     = false;
  bool high_     = false;
  int gclk_lost_ = 0;
  int edge_      = 0;
  int cmp_q_     = 0;
  int strobe_    = 0;
};

// ---------------------------------------------------------------------------------------------
// Cases
// ---------------------------------------------------------------------------------------------
static std::string label(const char *kind, double x_mv) {
  char text[96];
  std::snprintf(text, sizeof text, "%s x %+.3f mV", kind, x_mv);
  return text;
}

static Schedule calibration(const Table &table, double x_mv, int wait_end = kWaitEnd) {
  Schedule schedule;
  schedule.trial    = reference_trials(table, x_mv);
  schedule.wait_end = wait_end;
  return schedule;
}

// Whole calibration from rst_n, final code against the reference and both saturations
static void case_offset(const Table &table, Tally &tally, double x_mv, const char *kind) {
  Bench bench(table, tally, label(kind, x_mv));
  const Schedule schedule = calibration(table, x_mv);
  bench.power_on(x_mv, true, true);
  bench.release(schedule);
  bench.run_to_end();
  bench.check_final(schedule.trial[6]);
  if (x_mv + table.trim_mv[63] < table.decision_mv) bench.check_final(63);
  if (x_mv + table.trim_mv[0] >= table.decision_mv) bench.check_final(0);
}

// cal_en low: done after WAIT at mid-scale, comparator never powered
static void case_disabled(const Table &table, Tally &tally, double x_mv, bool pgood) {
  Bench bench(table, tally, label(pgood ? "cal_en low" : "cal_en and pgood low", x_mv));
  Schedule schedule;
  schedule.cal_en = false;
  bench.power_on(x_mv, false, pgood);
  bench.release(schedule);
  bench.run_to_end();
  bench.check_final(kMidScale);
}

// pgood rises after the given edge: WAIT ends 3 edges later at the earliest
static void case_pgood(const Table &table, Tally &tally, double x_mv, int rise_edge) {
  const std::string kind = "pgood after edge " + std::to_string(rise_edge);
  Bench bench(table, tally, label(kind.c_str(), x_mv));
  const int wait_end      = std::max(kWaitEnd, rise_edge + 3);
  const Schedule schedule = calibration(table, x_mv, wait_end);
  bench.power_on(x_mv, true, false);
  bench.release(schedule);
  bench.run_to(rise_edge, true);
  bench.set_pgood(true);
  bench.run_to_end();
  bench.check_final(schedule.trial[6]);
}

// rst_n low at the given edge and phase, then a whole calibration on another offset
static void case_reset(const Table &table, Tally &tally, double x_mv, double x2_mv, int edge,
                       bool high) {
  const std::string kind = "rst_n low at edge " + std::to_string(edge) + (high ? " high" : " low");
  Bench bench(table, tally, label(kind.c_str(), x_mv));
  bench.power_on(x_mv, true, true);
  bench.release(calibration(table, x_mv));
  bench.run_to(edge, high);
  bench.assert_reset();
  for (int i = 0; i < 7; ++i) bench.half();
  bench.set_offset(x2_mv);
  const Schedule schedule = calibration(table, x2_mv);
  bench.release(schedule);
  bench.run_to_end();
  bench.check_final(schedule.trial[6]);
}

// Clock stopped at the given edge and phase, then resumed
static void case_stop(const Table &table, Tally &tally, double x_mv, int edge, bool high) {
  const std::string kind =
      "clock stopped at edge " + std::to_string(edge) + (high ? " high" : " low");
  Bench bench(table, tally, label(kind.c_str(), x_mv));
  const Schedule schedule = calibration(table, x_mv);
  bench.power_on(x_mv, true, true);
  bench.release(schedule);
  bench.run_to(edge, high);
  bench.stop(500);
  bench.run_to_end();
  bench.check_final(schedule.trial[6]);
}

// rst_n released in the clock's high phase
static void case_release_high(const Table &table, Tally &tally, double x_mv) {
  Bench bench(table, tally, label("rst_n rises with the clock high", x_mv));
  const Schedule schedule = calibration(table, x_mv);
  bench.power_on(x_mv, true, true);
  bench.half();
  bench.release(schedule);
  bench.run_to_end();
  bench.check_final(schedule.trial[6]);
}

// Where tout rises: the edge and phase it follows (edge -1: before any clock edge), or with the
// rising edge itself
struct LostPoint {
  int edge;
  bool high;
  bool with_edge;
};

// After the rise of tout: the clock stopped, then back with tout still high, tout falls and the
// clock runs on, then rst_n low and high for a whole calibration on another offset
static void lost_then_rearm(Bench &bench, const Table &table, bool cal_en, double x2_mv) {
  bench.stop(50);
  for (int i = 0; i < 6; ++i) bench.half();
  bench.set_tout(false);
  for (int i = 0; i < 2 * (kWaitEnd + kSearch + kFinal + kAfter); ++i) bench.half();
  bench.set_pgood(true);

  bench.assert_reset();
  for (int i = 0; i < 7; ++i) bench.half();
  bench.set_offset(x2_mv);
  Schedule schedule = calibration(table, x2_mv);
  schedule.cal_en   = cal_en;
  bench.release(schedule);
  bench.run_to_end();
  bench.check_final(cal_en ? schedule.trial[6] : kMidScale);
}

// tout rises at the given point of a calibration, or of WAIT with cal_en low
static void case_lost(const Table &table, Tally &tally, double x_mv, double x2_mv, bool cal_en,
                      bool pgood, LostPoint point) {
  const std::string where =
      point.edge < 0 ? "before any edge"
                     : std::string(point.with_edge ? "with" : "after") + " edge " +
                           std::to_string(point.edge) + (point.high ? " high" : " low");
  const std::string kind = std::string(cal_en ? "" : "cal_en low, ") +
                           (pgood ? "" : "pgood low, ") + "tout " + where;
  Bench bench(table, tally, label(kind.c_str(), x_mv));
  Schedule schedule = calibration(table, x_mv, pgood ? kWaitEnd : 1 << 20);
  schedule.cal_en   = cal_en;
  bench.power_on(x_mv, cal_en, pgood);
  bench.release(schedule);
  if (point.with_edge) {
    bench.run_to(point.edge - 1, false);
    bench.rise_with_tout();
  } else {
    if (point.edge >= 0) bench.run_to(point.edge, point.high);
    bench.set_tout(true);
  }
  lost_then_rearm(bench, table, cal_en, x2_mv);
}

// tout already high as rst_n rises, at power-up and at a re-arm, the clock missing throughout
static void case_lost_at_release(const Table &table, Tally &tally, double x_mv, double x2_mv,
                                 bool cal_en) {
  Bench bench(table, tally,
              label(cal_en ? "tout high at release" : "cal_en low, tout high at release", x_mv));
  Schedule schedule = calibration(table, x_mv);
  schedule.cal_en   = cal_en;
  bench.power_on(x_mv, cal_en, true);
  bench.set_tout(true);
  bench.stop(20);
  bench.release(schedule);
  bench.stop(20);
  bench.assert_reset();
  bench.stop(20);
  bench.release(schedule);
  lost_then_rearm(bench, table, cal_en, x2_mv);
}

int main(int argc, char **argv) {
  if (argc != 2) {
    std::fprintf(stderr, "usage: %s COMPARATOR_TABLE\n", argv[0]);
    return 2;
  }
  Table table;
  std::string error;
  if (!read_table(argv[1], table, error)) {
    std::fprintf(stderr, "%s\n", error.c_str());
    return 2;
  }
  Tally tally;

  // Offsets over the trim range and 5 mV beyond each end, 0.1 mV apart, at least -40 to +40 mV
  const double sweep_low  = std::min(-40.0, table.decision_mv - table.trim_mv[63] - 5.0);
  const double sweep_high = std::max(40.0, table.decision_mv - table.trim_mv[0] + 5.0);
  const int steps         = static_cast<int>(std::lround((sweep_high - sweep_low) / 0.1));
  for (int i = 0; i <= steps; ++i) case_offset(table, tally, sweep_low + 0.1 * i, "sweep");

  // Each code's decision boundary, 0.01 mV either side
  for (int c = 0; c < 64; ++c) {
    const double boundary = table.decision_mv - table.trim_mv[c];
    case_offset(table, tally, boundary - 0.01, "boundary");
    case_offset(table, tally, boundary + 0.01, "boundary");
  }

  // cal_en low
  for (double x : {-30.0, 0.0, 30.0}) case_disabled(table, tally, x, true);
  case_disabled(table, tally, 5.0, false);

  // pgood late: before, at and after the end of WAIT
  for (int rise : {20, 30, 31, 32, 50}) case_pgood(table, tally, 7.3, rise);

  // rst_n low in WAIT, REFRESH, COMPARE's strobes, FINAL and after done
  const std::vector<std::pair<int, bool>> reset_points{
      {20, true},             {kWaitEnd + 9, false},  {kWaitEnd + 22, true},
      {kWaitEnd + 23, false}, {kWaitEnd + 46, true},  {kWaitEnd + 48, true},
      {kWaitEnd + 50, true},  {kWaitEnd + 55, false}};
  for (auto [edge, high] : reset_points) case_reset(table, tally, -11.7, 4.45, edge, high);

  // Clock stopped high and low in WAIT, REFRESH, COMPARE's strobes and FINAL
  const std::vector<std::pair<int, bool>> stop_points{
      {10, true},             {kWaitEnd + 1, false},  {kWaitEnd + 14, true},
      {kWaitEnd + 15, false}, {kWaitEnd + 47, true},  {kWaitEnd + 49, false}};
  for (auto [edge, high] : stop_points) {
    case_stop(table, tally, -3.1, edge, high);
    case_stop(table, tally, 17.9, edge, high);
  }

  case_release_high(table, tally, 1.23);

  // Clock lost: before any edge, in WAIT, before and after the reset's release, in the pgood
  // hold, REFRESH, COMPARE (first clock, before, with, in and between the strobes), FINAL and
  // after done
  const std::vector<LostPoint> lost_points{
      {-1, false, false},            {1, true, false},              {1, false, false},
      {2, true, false},              {10, true, false},             {25, false, false},
      {kWaitEnd + 1, false, false},  {kWaitEnd + 10, true, false},  {kWaitEnd + 12, true, false},
      {kWaitEnd + 13, false, false}, {kWaitEnd + 13, true, false},  {kWaitEnd + 14, true, true},
      {kWaitEnd + 14, true, false},  {kWaitEnd + 14, false, false}, {kWaitEnd + 15, true, true},
      {kWaitEnd + 15, true, false},  {kWaitEnd + 15, false, false}, {kWaitEnd + 46, true, false},
      {kWaitEnd + 47, false, false}, {kWaitEnd + 48, true, false},  {kWaitEnd + 49, false, false},
      {kWaitEnd + 50, true, false},  {kWaitEnd + 60, false, false}};
  for (const LostPoint &point : lost_points) {
    case_lost(table, tally, -11.7, 4.45, true, true, point);
    case_lost(table, tally, 17.9, -3.1, true, true, point);
  }
  for (const LostPoint &point : std::vector<LostPoint>{{36, true, false}, {50, false, false}})
    case_lost(table, tally, 7.3, -11.7, true, false, point);
  for (const LostPoint &point : std::vector<LostPoint>{
           {-1, false, false}, {10, true, false}, {30, false, false}, {kWaitEnd, true, true},
           {kWaitEnd, true, false}, {kWaitEnd + 10, false, false}})
    case_lost(table, tally, 5.0, 5.0, false, true, point);
  for (bool cal_en : {true, false}) case_lost_at_release(table, tally, -11.7, 4.45, cal_en);

  std::printf("checks = %ld\n", tally.checks);
  std::printf("failures = %ld\n", tally.failures);
  return 0;
}
