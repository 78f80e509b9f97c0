// Self-checking bench of the loop logic around a reference-cycle model of the analog macro.
// The DCO period is period0 plus the increments of the bits that are on. Its phase is integrated
// over each reference period, with a small seeded random walk. At each ref edge the TDC and the
// retime captures read the phase at the edge plus the dither delay (code x a true step that
// differs from the logic's nominal one), as the macro presents them. The whole case list runs
// with the true step near the nominal and again at 0.6 and 1.6 times it.
#include <algorithm>
#include <cmath>
#include <cstdarg>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <map>
#include <memory>
#include <random>
#include <string>
#include <vector>

#include "Vlogic_harness.h"
#include "verilated.h"

namespace {

constexpr double REFERENCE_PERIOD = 4e-9;
constexpr double FREF = 250e6;
constexpr double NOMINAL_STEP = 87 / 32.0 * 1e-12;  // reset value of the step register
constexpr int CODE_MIDDLE = 31;
constexpr int CODE_POWER_UP = 63;  // the macro's latches before the first edge, unused code
constexpr double JITTER = 0.2e-12;  // random walk of the DCO edge per reference cycle

enum State {
  RESET = 0, SETTLE = 1, COARSE = 2, FINE = 3, NORM_K = 4, NORM_F = 5, GAINS = 6, ALIGN = 7,
  TRACK = 8, STANDBY = 9, WAKE_WAIT = 10, WAKE_MEASURE = 11, WAKE_CHECK = 12, FAIL = 13,
  PRESET = 14, START = 15
};

struct Table {
  std::string name;
  double period0 = 0;
  double coarse[4] = {};
  double fine[5] = {};
  double therm[15] = {};
};

Table read_table(const std::string &path) {
  std::ifstream file(path);
  if (!file) {
    std::fprintf(stderr, "logic bench: cannot read %s\n", path.c_str());
    std::exit(2);
  }
  std::map<std::string, double> values;
  std::string key;
  double value;
  Table table;
  file >> table.name;
  while (file >> key >> value) values[key] = value;
  auto take = [&](const std::string &name) {
    auto found = values.find(name);
    if (found == values.end()) {
      std::fprintf(stderr, "logic bench: %s lacks %s\n", path.c_str(), name.c_str());
      std::exit(2);
    }
    return found->second;
  };
  table.period0 = take("period0");
  for (int k = 0; k < 4; ++k) table.coarse[k] = take("dtc" + std::to_string(k));
  for (int k = 0; k < 5; ++k) table.fine[k] = take("dtf" + std::to_string(k));
  for (int k = 0; k < 15; ++k) table.therm[k] = take("dtt" + std::to_string(k));
  return table;
}

struct Record {
  int state, lock, lol, cal_fail, calibrated, fcw_error, fcw, coarse, fine, therm, park, dither;
  double error, true_error, integral;
  int k, f;
  double step, true_step;  // estimated and true dither step, LSB per code
};

std::string dump_name;
double step_ratio = 1.0;  // true dither step over the nominal, for the case that runs
std::string case_name;    // name of the case that runs, for its report lines

class Bench {
 public:
  Bench(const Table &table, unsigned seed)
      : table_(table), rng_(seed), true_step_(step_ratio * NOMINAL_STEP) {
    dump = dump_name;
    context_ = std::make_unique<VerilatedContext>();
    top_ = std::make_unique<Vlogic_harness>(context_.get());
    std::uniform_real_distribution<double> start(0.0, 32.0);
    phase_ = start(rng_);
    top_->fcw = 16;
    top_->ref_clk = 0;
    top_->rst_n = 1;
    top_->reg_write = 0;
    present(phase_);
    top_->eval();
  }

  ~Bench() {
    top_->final();
    if (!dump.empty()) {
      FILE *file = std::fopen(dump.c_str(), "w");
      std::fprintf(file, "cycle,state,lock,lol,cal_fail,calibrated,fcw,coarse,fine,therm,park,"
                         "dither,error,true_error,integral,k,f,step,true_step\n");
      for (size_t k = 0; k < log_.size(); ++k) {
        const Record &r = log_[k];
        std::fprintf(file, "%zu,%d,%d,%d,%d,%d,%d,%d,%d,%d,%d,%d,%.3f,%.3f,%.3f,%d,%d,%.5f,%.5f\n",
                     k, r.state, r.lock, r.lol, r.cal_fail, r.calibrated, r.fcw, r.coarse,
                     r.fine, r.therm, r.park, r.dither, r.error, r.true_error, r.integral, r.k,
                     r.f, r.step, r.true_step);
      }
      std::fclose(file);
    }
  }

  std::string dump;  // file for the per-cycle record of this case, if named

  Vlogic_harness &top() { return *top_; }
  const std::vector<Record> &log() const { return log_; }
  const Table &table() const { return table_; }
  double shift = 0;    // added to period0
  double speed = 1.0;  // drift of the ring, as a frequency factor
  double jitter = JITTER;
  double white = 0;  // white noise on each reading, seconds rms

  // Called after reset and after each clock edge (true for the falling edge and reset)
  std::function<void(bool)> on_edge;

  // Frequency of the ring at the given codes
  double frequency(int coarse, int fine, int therm) const {
    double period = table_.period0 + shift;
    for (int k = 0; k < 4; ++k) if (coarse >> k & 1) period += table_.coarse[k];
    for (int k = 0; k < 5; ++k) if (fine >> k & 1) period += table_.fine[k];
    for (int k = 0; k < therm; ++k) period += table_.therm[k];
    return speed / period;
  }

  void reset() {
    top_->rst_n = 0;
    top_->eval();
    top_->rst_n = 1;
    top_->eval();
    if (on_edge) on_edge(true);
  }

  void write(int address, int data) {
    top_->reg_address = address;
    top_->reg_write_data = data;
    top_->eval();
    top_->reg_write = 1;
    top_->eval();
    top_->reg_write = 0;
    top_->eval();
  }

  void control(int bit, bool on) {
    control_ = on ? (control_ | bit) : (control_ & ~bit);
    write(0, control_);
  }

  void standby(bool on) { control(1, on); }
  void dither_off(bool on) { control(2, on); }

  void preset(int coarse, int fine, double integral, double k_mhz, double f_mhz) {
    write(1, coarse);
    write(2, fine);
    int q10 = static_cast<int>(std::lround(integral * 1024));
    write(3, q10 & 0xff);
    write(4, q10 >> 8);
    int k = static_cast<int>(std::lround(k_mhz * 15.36));
    write(5, k);
    write(6, static_cast<int>(std::lround(f_mhz * 2.048)));
    int alpha = (9892 + k / 2) / k;
    int rho = (12742 + k / 2) / k;
    write(8, alpha & 0xff);
    write(9, alpha >> 8);
    write(10, rho & 0xff);
    write(11, rho >> 8);
    control(4, false);
    control(4, true);
  }

  // One reference cycle: rising edge, macro reading, falling edge, phase advance
  void step() {
    int code = first_edge_ ? CODE_POWER_UP : top_->dither;
    first_edge_ = false;
    top_->ref_clk = 1;
    top_->eval();
    if (on_edge) on_edge(false);
    int therm = count_therm(top_->therm);
    bool parked = top_->park;
    double frequency_now = parked ? 0.0 : frequency(top_->coarse, top_->fine, therm);
    if (parked) restart_ = true;
    if (!parked && restart_) {
      frequency_now *= 0.5;  // ring supply recharging after park
      restart_ = false;
    }
    present(phase_ + (code * true_step_ + noise_(rng_) * white) * frequency_now);
    double middle = phase_ + CODE_MIDDLE * true_step_ * frequency_now;
    double true_error = wrap(top_->ref_phase - 8 * middle);

    Record record{};
    record.state = top_->state;
    record.lock = top_->lock;
    record.lol = top_->lol;
    record.cal_fail = top_->cal_fail;
    record.calibrated = top_->calibrated;
    record.fcw_error = top_->fcw_error;
    record.fcw = top_->fcw_active;
    record.coarse = top_->coarse;
    record.fine = top_->fine;
    record.therm = therm;
    record.park = parked;
    record.dither = code;
    record.true_error = true_error;
    record.integral = top_->integral / 65536.0;
    record.k = top_->k_measured;
    record.f = top_->f_measured;
    record.step = top_->step_lsb / 65536.0;
    record.true_step = 8 * true_step_ * (parked ? top_->fcw_active * FREF : frequency_now);

    top_->ref_clk = 0;
    top_->eval();
    if (on_edge) on_edge(true);
    record.error = static_cast<int32_t>(top_->error << 15) / 32768.0 / 256.0;
    log_.push_back(record);

    if (!parked) {
      phase_ += frequency_now * REFERENCE_PERIOD + noise_(rng_) * jitter * frequency_now;
      if (phase_ > 1024) phase_ -= 1024;
    }
  }

  void run(int cycles) {
    for (int k = 0; k < cycles; ++k) step();
  }

  // Phase step of the reference against the DCO, in LSB of the error
  void jump(double lsb) { phase_ -= lsb / 8; }

  // Runs until the predicate holds on the last record; false if it never did
  bool run_until(const std::function<bool(const Record &)> &done, int limit) {
    for (int k = 0; k < limit; ++k) {
      step();
      if (done(log_.back())) return true;
    }
    return false;
  }

  size_t now() const { return log_.size(); }

 private:
  static int count_therm(int word) {
    int count = 0;
    for (int k = 0; k < 15; ++k) count += word >> k & 1;
    return count;
  }

  static double wrap(double lsb) {
    double wrapped = std::fmod(lsb, 256.0);
    if (wrapped < -128) wrapped += 256;
    if (wrapped >= 128) wrapped -= 256;
    return wrapped;
  }

  // TDC decisions and retime captures of a phase in DCO cycles
  void present(double phase) {
    double whole = std::floor(phase);
    double fraction = phase - whole;
    long count = static_cast<long>(whole);
    bool pair1 = fraction < 0.5;
    bool pair2 = fraction >= 0.625 || fraction < 0.125;
    bool pair3 = fraction >= 0.25 && fraction < 0.75;
    bool pair4 = fraction >= 0.875 || fraction < 0.375;
    int low = pair1 | pair2 << 1 | pair3 << 2 | pair4 << 3;
    top_->tdc = low | (~low & 0xf) << 4;
    top_->cnt2 = (count + (fraction < 0.25 ? 0 : 1)) & 31;
    top_->cnt6 = (count + (fraction < 0.75 ? 0 : 1)) & 31;
  }

  Table table_;
  std::unique_ptr<VerilatedContext> context_;
  std::unique_ptr<Vlogic_harness> top_;
  std::mt19937_64 rng_;
  std::normal_distribution<double> noise_{0.0, 1.0};
  double phase_ = 0;
  int control_ = 0;
  bool restart_ = false;
  bool first_edge_ = true;
  double true_step_;
  std::vector<Record> log_;
};

// Checks

std::string format(const char *pattern, ...) __attribute__((format(printf, 1, 2)));
std::string format(const char *pattern, ...) {
  char buffer[512];
  va_list arguments;
  va_start(arguments, pattern);
  std::vsnprintf(buffer, sizeof buffer, pattern, arguments);
  va_end(arguments);
  return buffer;
}

// Every claim of lock must follow 16 cycles whose true error was within 1 LSB in RMS
std::string lock_claims(const Bench &bench, size_t from = 0) {
  const auto &log = bench.log();
  for (size_t k = std::max<size_t>(from, 17); k < log.size(); ++k) {
    if (!log[k].lock || log[k - 1].lock) continue;
    double square = 0;
    for (size_t j = k - 16; j < k; ++j) square += log[j].true_error * log[j].true_error;
    double rms = std::sqrt(square / 16);
    if (rms > 1.0) return format("lock claimed at cycle %zu with %.2f LSB rms true error", k, rms);
  }
  return "";
}

bool locked(const Record &record) { return record.lock; }

// Residual of the step estimate at the outermost code, 31 x (estimate - true step), in LSB
constexpr double RESIDUAL_LIMIT = 0.3;

double residual(const Record &record) {
  return 31 * std::fabs(record.step - record.true_step);
}

// After 300 cycles in lock the estimate leaves at most 0.3 LSB at the outermost code
std::string step_tracked(const Bench &bench) {
  const Record &last = bench.log().back();
  if (residual(last) > RESIDUAL_LIMIT)
    return format("step estimate %.4f LSB against a true %.4f LSB", last.step, last.true_step);
  return "";
}

std::string summary(const Bench &bench) {
  const Record &last = bench.log().back();
  return format("coarse %d fine %d therm %d K %.2f MHz F %.1f MHz", last.coarse, last.fine,
                last.therm, last.k / 15.36, last.f / 2.048);
}

int any_of(const Bench &bench, size_t from, const std::function<bool(const Record &)> &test) {
  const auto &log = bench.log();
  for (size_t k = from; k < log.size(); ++k) if (test(log[k])) return static_cast<int>(k);
  return -1;
}

// A lock claimed after `from` within the limit (or a lock kept, if fresh is false), then 300
// cycles that keep it within 2 LSB of true error, with no cal_fail and valid claims
std::string settle(Bench &bench, size_t from, int limit, int *lock_cycle = nullptr,
                   bool fresh = true) {
  bool unlocked = !fresh;
  bool done = false;
  for (int k = 0; k < limit && !done; ++k) {
    bench.step();
    unlocked = unlocked || !bench.log().back().lock;
    done = unlocked && bench.log().back().lock;
  }
  if (!done) {
    return format("no lock within %d cycles (state %d, cal_fail %d, %s)", limit,
                  bench.log().back().state, bench.log().back().cal_fail, summary(bench).c_str());
  }
  if (lock_cycle) *lock_cycle = static_cast<int>(bench.now() - from);
  size_t locked_at = bench.now();
  bench.run(300);
  if (any_of(bench, locked_at, [](const Record &r) { return !r.lock || r.lol; }) >= 0)
    return "lock was not held for 300 cycles";
  int wide = any_of(bench, locked_at, [](const Record &r) { return std::fabs(r.true_error) > 2.0; });
  if (wide >= 0)
    return format("true error %.2f LSB at cycle %d in lock", bench.log()[wide].true_error, wide);
  if (any_of(bench, from, [](const Record &r) { return r.cal_fail; }) >= 0)
    return "cal_fail was raised";
  return lock_claims(bench, from);
}

std::string cold_start(Bench &bench, int fcw) {
  bench.top().fcw = fcw;
  bench.reset();
  int cycles = 0;
  std::string reason = settle(bench, 0, 3000, &cycles);
  if (!reason.empty()) return reason;
  const Record &last = bench.log().back();
  if (last.fcw != fcw || !last.calibrated) return "FCW or calibrated flag wrong after lock";
  if (any_of(bench, bench.now() - 300,
             [](const Record &r) { return r.dither != CODE_MIDDLE; }) < 0)
    return "the dither did not run in lock";
  return step_tracked(bench);
}

// Ring offset that puts the target where asked: f(c, fine, 7) = target * (1 + offset)
double place(const Table &table, int fcw, int coarse, int fine, double offset_hz) {
  Bench probe(table, 1);
  double target = fcw * FREF + offset_hz;
  double period_now = 1.0 / probe.frequency(coarse, fine, 7);
  return 1.0 / target - period_now;
}

double fine_step(const Bench &bench, int coarse, int fine) {
  int other = fine == 31 ? 30 : fine + 1;
  return std::fabs(bench.frequency(coarse, fine, 7) - bench.frequency(coarse, other, 7));
}

double therm_step(const Bench &bench, int coarse, int fine) {
  return (bench.frequency(coarse, fine, 15) - bench.frequency(coarse, fine, 0)) / 15;
}

// Band holding the target at fine 16 or nearest to it
int band_for(const Table &table, int fcw) {
  Bench probe(table, 1);
  int best = 0;
  double distance = 1e30;
  for (int c = 0; c < 16; ++c) {
    double gap = std::fabs(probe.frequency(c, 16, 7) - fcw * FREF);
    if (gap < distance) {
      distance = gap;
      best = c;
    }
  }
  return best;
}

// Preset lock at fine 17 of the FCW's band, with the target `offset_codes` thermometer steps
// from the frequency at code 7 and F preset to the step from 17 to 16. Returns the thermometer
// step in Hz, and the reason in `reason` where the preset does not lock.
double lock_at_fine_17(Bench &bench, const Table &table, int fcw, double offset_codes, double integral,
                       std::string &reason) {
  int coarse = band_for(table, fcw);
  double code = therm_step(bench, coarse, 17);
  double fine_down = std::fabs(bench.frequency(coarse, 17, 7) - bench.frequency(coarse, 16, 7));
  bench.shift = place(table, fcw, coarse, 17, offset_codes * code);
  bench.top().fcw = fcw;
  bench.reset();
  bench.preset(coarse, 17, integral, code / 1e6, fine_down / 1e6);
  reason = settle(bench, 0, 600);
  if (!reason.empty()) reason = "preset lock: " + reason;
  return code;
}

// Preset lock with the target exactly at (coarse, fine, therm 7)
std::string preset_lock(Bench &bench, int fcw, int coarse, int fine) {
  bench.top().fcw = fcw;
  bench.reset();
  bench.preset(coarse, fine, 7.0, therm_step(bench, coarse, fine) / 1e6,
               fine_step(bench, coarse, fine) / 1e6);
  return settle(bench, 0, 600);
}

// Mean ring frequency over the last cycles, as a fraction off the target of an FCW
double frequency_miss(const Bench &bench, int fcw, int cycles) {
  const auto &log = bench.log();
  double sum = 0;
  for (size_t k = log.size() - cycles; k < log.size(); ++k)
    sum += bench.frequency(log[k].coarse, log[k].fine, log[k].therm);
  return sum / cycles / (fcw * FREF) - 1;
}

// After an FCW change at `from`, locked: the whole start-up ran with K measured again, and the
// ring runs at the new FCW with the calibrated flag set
std::string restarted_at(const Bench &bench, size_t from, int fcw) {
  const Record &last = bench.log().back();
  if (last.fcw != fcw || !last.calibrated)
    return format("FCW %d, calibrated %d after lock, expected FCW %d", last.fcw, last.calibrated, fcw);
  if (any_of(bench, from, [](const Record &r) { return r.state == START; }) < 0)
    return "the start-up was not rerun";
  if (any_of(bench, from, [](const Record &r) { return r.state == NORM_K; }) < 0)
    return "K was not measured again";
  double miss = frequency_miss(bench, fcw, 300);
  if (std::fabs(miss) > 1e-3)
    return format("ring %.2f%% off FCW %d in lock (%s)", 100 * miss, fcw, summary(bench).c_str());
  return "";
}

// Relock after a wake: the 16-cycle hold that claims lock must start within 128 cycles. The lock
// record comes one cycle after the hold's last reading.
constexpr int RELOCK_HOLD_START = 128;
constexpr int RELOCK_LIMIT = RELOCK_HOLD_START + 17;

struct Case {
  std::string name;
  std::function<std::string()> body;
  double ratio = 1.0;
};

// True dither step over the nominal: near it, and the ff-like and ss-like corners
constexpr double STEP_RATIO_NEAR = 1.1;
constexpr double STEP_RATIO_FF = 0.6;
constexpr double STEP_RATIO_SS = 1.6;

// The estimate starts from the nominal step at the PI's start, and its residual must stay
// within the limit from this many cycles on
constexpr int ESTIMATE_LIMIT = 128;

// Cycle, counted from the PI's start, after which the residual stays within the limit
int estimate_settled(const Bench &bench, size_t start) {
  const auto &log = bench.log();
  int settled = 0;
  for (size_t k = start; k < log.size(); ++k)
    if (residual(log[k]) > RESIDUAL_LIMIT) settled = static_cast<int>(k - start + 1);
  return settled;
}

std::vector<Case> estimate_cases(const Table &tt) {
  std::vector<Case> cases;
  for (int fcw : {12, 16}) {
    for (double ratio : {STEP_RATIO_FF, STEP_RATIO_SS}) {
      std::string name = format("step_estimate_fcw%d_%s", fcw, ratio < 1 ? "ff" : "ss");
      cases.push_back({name, [&tt, fcw] {
        int coarse = band_for(tt, fcw);
        Bench bench(tt, 700 + fcw);
        bench.shift = place(tt, fcw, coarse, 12, 0);
        std::string reason = preset_lock(bench, fcw, coarse, 12);
        if (!reason.empty()) return reason;
        int start = any_of(bench, 0, [](const Record &r) { return r.state == TRACK; });
        int settled = estimate_settled(bench, start);
        const Record &last = bench.log().back();
        std::printf("  %s: residual within %.2f LSB from cycle %d, end %.4f against %.4f LSB\n",
                    case_name.c_str(), RESIDUAL_LIMIT, settled, last.step, last.true_step);
        if (settled > ESTIMATE_LIMIT)
          return format("the residual settled at cycle %d", settled);
        return step_tracked(bench);
      }, ratio});
    }
  }

  // The estimate is kept through park and wake, and through a change of FCW, where the delay
  // per code in LSB scales with FCW at once
  cases.push_back({"step_estimate_kept", [&tt] {
    Bench bench(tt, 720);
    std::string reason = cold_start(bench, 16);
    if (!reason.empty()) return "first lock: " + reason;
    double before = bench.log().back().step / bench.log().back().true_step;
    bench.top().reg_address = 26;
    bench.top().eval();
    double read_ps = bench.top().reg_read_data / 32.0;
    double step_ps = bench.log().back().step / (0.002 * 16);
    if (std::fabs(read_ps - step_ps) > 0.1)
      return format("register 26 reads %.3f ps against an estimate of %.3f ps", read_ps, step_ps);
    bench.standby(true);
    bench.run(50);
    size_t from = bench.now();
    bench.standby(false);
    reason = settle(bench, from, RELOCK_LIMIT);
    if (!reason.empty()) return "wake: " + reason;
    int track = any_of(bench, from, [](const Record &r) { return r.state == TRACK; });
    double at_wake = bench.log()[track].step / bench.log()[track].true_step;
    if (std::fabs(at_wake - before) > 0.02)
      return format("estimate %.3f of true before park, %.3f at wake", before, at_wake);
    from = bench.now();
    bench.top().fcw = 12;
    reason = settle(bench, from, 3000);
    if (!reason.empty()) return "FCW 12: " + reason;
    track = any_of(bench, from, [](const Record &r) { return r.state == TRACK && r.fcw == 12; });
    if (residual(bench.log()[track]) > RESIDUAL_LIMIT)
      return format("estimate %.4f against a true %.4f LSB at the first tracking cycle at FCW 12",
                    bench.log()[track].step, bench.log()[track].true_step);
    return step_tracked(bench);
  }, STEP_RATIO_SS});
  return cases;
}

// Large-signal recovery. A 16-LSB phase step from a preset start before lock and in lock, a
// frequency error beyond the thermometer from a preset start, and a preset start that cannot
// reach its target, on the tt and sc tables.
constexpr int RECOVERY_LIMIT = 64;
constexpr int STEP_EDGE = 7;  // record of the eighth edge after reset
constexpr double STEP_LSB = 16;
constexpr double PRESET_INTEGRAL = 5.0;

struct Recovery {
  int cycles = -1;     // from the step to the lock record, -1 if none
  int changes = 0;     // coarse or fine changes up to lock, or to the end of the run
  int own = 0;         // of them, fine steps of a re-acquisition
  int reacquired = 0;  // entries into the wake measurement
};

Recovery recover(Bench &bench, size_t from, int limit) {
  Recovery result;
  bench.run_until(locked, limit);
  const auto &log = bench.log();
  if (log.back().lock) result.cycles = static_cast<int>(log.size() - 1 - from);
  for (size_t k = from + 1; k < log.size(); ++k) {
    if (log[k].state == WAKE_MEASURE && log[k - 1].state == TRACK) ++result.reacquired;
    if (log[k].coarse == log[k - 1].coarse && log[k].fine == log[k - 1].fine) continue;
    ++result.changes;
    if (log[k].state == WAKE_CHECK && log[k - 1].state == WAKE_MEASURE) ++result.own;
  }
  return result;
}

std::string report(const Recovery &result, int limit) {
  std::string lock = result.cycles < 0 ? format("no lock within %d cycles", limit)
                                       : format("lock %d cycles after the step", result.cycles);
  std::printf("  %s: %s, %d code changes (%d by re-acquisition), %d re-acquisitions\n",
              case_name.c_str(), lock.c_str(), result.changes, result.own, result.reacquired);
  if (result.cycles < 0 || result.cycles > RECOVERY_LIMIT)
    return format("lock %d cycles after the step, limit %d", result.cycles, RECOVERY_LIMIT);
  if (result.changes != result.own)
    return format("%d code changes besides re-acquisition", result.changes - result.own);
  return "";
}

// Lock kept for 300 cycles after the lock record, with no cal_fail and valid claims
std::string held(Bench &bench, size_t from) {
  size_t locked_at = bench.now();
  bench.run(300);
  if (any_of(bench, locked_at, [](const Record &r) { return !r.lock || r.lol; }) >= 0)
    return "lock was not held for 300 cycles";
  if (any_of(bench, from, [](const Record &r) { return r.cal_fail; }) >= 0)
    return "cal_fail was raised";
  return lock_claims(bench, from);
}

// Preset start with the integral at 5.0 and the target at (band, fine 16, therm 7)
void recovery_start(Bench &bench, const Table &table, int fcw) {
  int coarse = band_for(table, fcw);
  bench.shift = place(table, fcw, coarse, 16, 0);
  bench.top().fcw = fcw;
  bench.reset();
  bench.preset(coarse, 16, PRESET_INTEGRAL, therm_step(bench, coarse, 16) / 1e6,
               fine_step(bench, coarse, 16) / 1e6);
}

// Frequency from thermometer 7 at fine 16 to two fine steps beyond the thermometer's end
double beyond_bank_gap(Bench &bench, int coarse, int sign) {
  double top = std::max(bench.frequency(coarse, 16, 0), bench.frequency(coarse, 16, 15));
  double bottom = std::min(bench.frequency(coarse, 16, 0), bench.frequency(coarse, 16, 15));
  double middle = bench.frequency(coarse, 16, 7);
  return sign > 0 ? top + 2 * fine_step(bench, coarse, 16) - middle
                  : bottom - 2 * fine_step(bench, coarse, 16) - middle;
}

std::vector<Case> recovery_cases(const Table &tt, const Table *ss) {
  std::vector<Case> cases;
  std::vector<const Table *> tables = {&tt};
  if (ss) tables.push_back(ss);

  for (const Table *table : tables) {
    std::string label = table == &tt ? "tt" : "sc";
    for (int fcw : {13, 16}) {
      for (int sign : {1, -1}) {
        std::string suffix = format("%s_fcw%d_%s", label.c_str(), fcw, sign > 0 ? "plus" : "minus");
        unsigned seed = 800 + fcw * 2 + (sign > 0) + (table == &tt ? 0 : 100);

        cases.push_back({"step_before_lock_" + suffix, [table, fcw, sign, seed] {
          Bench bench(*table, seed);
          recovery_start(bench, *table, fcw);
          bench.run(STEP_EDGE);
          bench.jump(sign * STEP_LSB);
          Recovery result = recover(bench, STEP_EDGE, 1000);
          std::string reason = report(result, 1000);
          if (!reason.empty()) return reason;
          return held(bench, STEP_EDGE);
        }});

        cases.push_back({"step_in_lock_" + suffix, [table, fcw, sign, seed] {
          Bench bench(*table, seed + 50);
          recovery_start(bench, *table, fcw);
          std::string reason = settle(bench, 0, 600);
          if (!reason.empty()) return "first lock: " + reason;
          size_t from = bench.now();
          bench.jump(sign * STEP_LSB);
          bench.step();
          if (!bench.log().back().lock) return std::string("lock dropped on the step's own edge");
          bench.run_until([](const Record &r) { return !r.lock; }, 40);
          Recovery result = recover(bench, from, 1000);
          reason = report(result, 1000);
          if (!reason.empty()) return reason;
          return held(bench, from);
        }});

        // Target two fine steps beyond the thermometer's end on the side of the sign. From a
        // preset start the slip passes 4 LSB long before the integral has rested in a carry
        // zone, so re-acquisition usually moves fine in one measured step; either path counts.
        cases.push_back({"beyond_bank_" + suffix, [table, fcw, sign, seed] {
          int coarse = band_for(*table, fcw);
          Bench bench(*table, seed + 150);
          double gap = beyond_bank_gap(bench, coarse, sign);
          bench.shift = place(*table, fcw, coarse, 16, -gap);
          bench.top().fcw = fcw;
          bench.reset();
          bench.preset(coarse, 16, 7.0, therm_step(bench, coarse, 16) / 1e6,
                       fine_step(bench, coarse, 16) / 1e6);
          Recovery result = recover(bench, 0, 1000);
          const auto &log = bench.log();
          int carries = 0;
          for (size_t k = 1; k < log.size(); ++k)
            if (log[k].state == TRACK && log[k - 1].state == TRACK && log[k].fine != log[k - 1].fine)
              ++carries;
          std::string lock = result.cycles < 0 ? "no lock within 1000 cycles"
                                               : format("lock at cycle %d", result.cycles);
          std::printf("  %s: %s, %d code changes (%d carries, %d by re-acquisition), "
                      "%d re-acquisitions, %s\n", case_name.c_str(), lock.c_str(),
                      result.changes, carries, result.own, result.reacquired,
                      summary(bench).c_str());
          if (result.cycles < 0) return std::string("no lock");
          if (any_of(bench, 0, [](const Record &r) { return r.state == START; }) >= 0)
            return std::string("the start-up was rerun");
          if (log.back().coarse != coarse)
            return format("coarse %d, expected %d", log.back().coarse, coarse);
          if (carries + result.own == 0) return std::string("fine never moved toward the target");
          std::string reason = held(bench, 0);
          if (!reason.empty()) return reason;
          double miss = frequency_miss(bench, fcw, 300);
          if (std::fabs(miss) > 1e-3)
            return format("ring %.2f%% off FCW %d in lock (%s)", 100 * miss, fcw, summary(bench).c_str());
          return std::string();
        }});

        // The same error reached by a slow drift in lock, so that the phase stays near and the
        // integral runs to its end and carries
        cases.push_back({"beyond_bank_drift_" + suffix, [table, fcw, sign, seed] {
          int coarse = band_for(*table, fcw);
          Bench bench(*table, seed + 250);
          double gap = beyond_bank_gap(bench, coarse, sign);
          bench.shift = place(*table, fcw, coarse, 16, 0);
          std::string reason = preset_lock(bench, fcw, coarse, 16);
          if (!reason.empty()) return "preset lock: " + reason;
          size_t from = bench.now();
          int cycles = 6000;
          for (int k = 0; k < cycles; ++k) {
            bench.speed *= std::pow(1 - gap / (fcw * FREF), 1.0 / cycles);
            bench.step();
          }
          reason = settle(bench, from, 1000, nullptr, false);
          const auto &log = bench.log();
          int carries = 0, drops = 0, reacquired = 0;
          double peak = 0;
          for (size_t k = from + 1; k < log.size(); ++k) {
            if (log[k].state == TRACK && log[k - 1].state == TRACK && log[k].fine != log[k - 1].fine)
              ++carries;
            if (!log[k].lock && log[k - 1].lock) ++drops;
            if (log[k].state == WAKE_MEASURE && log[k - 1].state == TRACK) ++reacquired;
            if (log[k].lock && std::fabs(log[k].true_error) > std::fabs(peak)) peak = log[k].true_error;
          }
          std::printf("  %s: %d carries, %d lock drops, %d re-acquisitions, peak true error in "
                      "lock %+.2f LSB, %s\n", case_name.c_str(), carries, drops, reacquired, peak,
                      summary(bench).c_str());
          if (!reason.empty()) return reason;
          if (log.back().coarse != coarse)
            return format("coarse %d, expected %d", log.back().coarse, coarse);
          if (carries < 2) return format("%d carries", carries);
          if (any_of(bench, from, [](const Record &r) { return r.state == START; }) >= 0)
            return std::string("the start-up was rerun");
          double miss = frequency_miss(bench, fcw, 300);
          if (std::fabs(miss) > 1e-3)
            return format("ring %.2f%% off FCW %d in lock (%s)", 100 * miss, fcw, summary(bench).c_str());
          return std::string();
        }});
      }
    }

    // Preset start on a ring 30 MHz short at its fastest codes, so it can never lock
    cases.push_back({"short_ring_" + label + "_fcw16", [table] {
      Bench bench(*table, 890);
      double period = 1 / bench.frequency(0, 0, 15);
      bench.shift = 1 / (16 * FREF - 30e6) - period;
      bench.top().fcw = 16;
      bench.reset();
      bench.preset(0, 0, 15.0, therm_step(bench, 0, 0) / 1e6, fine_step(bench, 0, 0) / 1e6);
      bool failed = bench.run_until([](const Record &r) { return r.cal_fail; }, 2000);
      const auto &log = bench.log();
      int reacquired = 0;
      for (size_t k = 1; k < log.size(); ++k)
        if (log[k].state == WAKE_MEASURE && log[k - 1].state == TRACK) ++reacquired;
      int rerun = any_of(bench, 0, [](const Record &r) { return r.state == START; });
      std::string end = failed ? format("cal_fail at cycle %zu", log.size() - 1)
                               : std::string("no cal_fail within 2000 cycles");
      std::printf("  %s: %s, start-up rerun at cycle %d, %d re-acquisitions, lock %d\n",
                  case_name.c_str(), end.c_str(), rerun, reacquired,
                  any_of(bench, 0, locked) >= 0 ? 1 : 0);
      if (!failed) return end;
      if (any_of(bench, 0, locked) >= 0) return std::string("lock was claimed");
      return std::string();
    }});
  }
  return cases;
}

// The case list at one step ratio, with the ss-like macro when it is given
std::vector<Case> case_list(const Table &tt, const Table *ss) {
  std::vector<Case> cases;

  for (int fcw = 12; fcw <= 16; ++fcw) {
    cases.push_back({"cold_start_fcw" + std::to_string(fcw), [&tt, fcw] {
      Bench bench(tt, 100 + fcw);
      return cold_start(bench, fcw);
    }});
  }

  // Preset start: codes from the second edge after reset, the PI from the sixth, then lock
  // with the thermometer near its preset and the dither running
  cases.push_back({"preset_start", [&tt] {
    int coarse = band_for(tt, 14);
    Bench bench(tt, 200);
    bench.shift = place(tt, 14, coarse, 12, 0);
    std::string reason = preset_lock(bench, 14, coarse, 12);
    if (!reason.empty()) return reason;
    const auto &log = bench.log();
    if (log[2].coarse != coarse || log[2].fine != 12 || log[4].therm != 7)
      return std::string("the preset codes did not reach the macro at the second edge");
    if (log[5].state != TRACK || log[4].state != ALIGN || log[5].fcw != 14)
      return std::string("tracking did not start at the fifth edge at FCW 14");
    if (log[0].dither != CODE_POWER_UP || log[1].dither != CODE_MIDDLE || log[1].error != 0)
      return std::string("the first reading after reset, at the middle code, was not discarded");
    if (any_of(bench, 100, [](const Record &r) { return !r.lock || r.therm < 4 || r.therm > 10; }) >= 0)
      return std::string("no lock by cycle 100 with the thermometer near its preset");
    if (any_of(bench, 6, [](const Record &r) { return r.dither != CODE_MIDDLE; }) < 0)
      return std::string("the dither did not run");
    return std::string();
  }});

  // In lock the dither spans its codes and the corrected reading follows the true phase; with
  // the dither off the code stays at 31 and lock holds
  cases.push_back({"dither_subtraction", [&tt] {
    int coarse = band_for(tt, 16);
    Bench bench(tt, 199);
    bench.shift = place(tt, 16, coarse, 12, 0);
    std::string reason = preset_lock(bench, 16, coarse, 12);
    if (!reason.empty()) return reason;
    size_t from = bench.now() - 300;
    const auto &log = bench.log();
    double square = 0, offset = 0;
    int low = 63, high = -1;
    for (size_t k = from; k < log.size(); ++k) {
      double miss = log[k].error - log[k].true_error;
      square += miss * miss;
      offset += log[k].dither - CODE_MIDDLE;
      low = std::min(low, log[k].dither);
      high = std::max(high, log[k].dither);
    }
    double rms = std::sqrt(square / (log.size() - from));
    if (low > 6 || high < 56) return format("dither codes %d to %d", low, high);
    if (std::fabs(offset / (log.size() - from)) > 1.0)
      return std::string("dither not centred on 31");
    if (rms > 0.5) return format("corrected reading %.2f LSB rms from the true phase", rms);
    std::printf("  %s: reading %.2f LSB rms from the true phase\n", case_name.c_str(), rms);
    bench.dither_off(true);
    from = bench.now();
    bench.run(300);
    if (any_of(bench, from + 3,
               [](const Record &r) { return r.dither != CODE_MIDDLE || !r.lock; }) >= 0)
      return std::string("with the dither off the code moved or lock was lost");
    return std::string();
  }});

  // Target 0.3F below the top of a band
  cases.push_back({"band_top_0p3F", [&tt] {
    int coarse = band_for(tt, 16);
    Bench probe(tt, 1);
    double step = fine_step(probe, coarse, 0);
    Bench bench(tt, 201);
    bench.shift = place(tt, 16, coarse, 0, 0.3 * step);
    std::string reason = cold_start(bench, 16);
    if (!reason.empty()) return reason;
    if (bench.log().back().coarse != coarse)
      return format("ended in band %d, the target lies in band %d", bench.log().back().coarse, coarse);
    return std::string();
  }});

  // A gap of 3 ps between a band's fine-31 end and the top of the next slower band, with the
  // target 10 MHz above that top. The target is beyond the thermometer's reach from the faster
  // band and within it from the slower one. The coarse search's single-cycle reading keeps the
  // faster band at some starting phases, and the search must then leave it by the fine-31 end
  // rule. Each seed must lock in the slower band, chosen before tracking starts. The slower band
  // is the first multiple of 4 past the FCW 16 band, because the gap goes on its lowest set bit
  // and slows every band with that bit, and on bit 0 it would put band 3 below band 4 where the
  // bands overlap by more than a step.
  cases.push_back({"band_bottom", [&tt] {
    int lower = (band_for(tt, 16) / 4 + 1) * 4;
    int upper = lower - 1;
    int bit = 0;
    while (upper >> bit & 1) ++bit;
    Table gap = tt;
    {
      Bench probe(tt, 1);
      double overlap = 1.0 / probe.frequency(upper, 31, 7) - 1.0 / probe.frequency(lower, 0, 7);
      gap.coarse[bit] += overlap + 3e-12;
    }
    int visits = 0;
    for (unsigned seed = 202; seed < 218; ++seed) {
      Bench bench(gap, seed);
      bench.shift = place(gap, 16, lower, 0, -10e6);
      std::string reason = cold_start(bench, 16);
      if (!reason.empty()) return format("seed %u: ", seed) + reason;
      int track = any_of(bench, 0, [](const Record &r) { return r.state == TRACK; });
      if (bench.log()[track].coarse != lower || bench.log().back().coarse != lower)
        return format("seed %u: band %d when tracking started and %d at the end, expected %d",
                      seed, bench.log()[track].coarse, bench.log().back().coarse, lower);
      if (any_of(bench, 0, [upper](const Record &r) { return r.state == FINE && r.coarse == upper; }) >= 0)
        ++visits;
    }
    std::printf("  %s: %d of 16 seeds searched fine in band %d first\n", case_name.c_str(), visits,
                upper);
    if (visits == 0) return std::string("no seed reached the fine-31 end rule");
    return std::string();
  }});

  // Range short of the target: cal_fail and never lock
  cases.push_back({"unreachable_cal_fail", [&tt] {
    Bench bench(tt, 203);
    bench.shift = 1.0 / (16 * FREF * 0.9) - 1.0 / bench.frequency(0, 0, 15);
    bench.top().fcw = 16;
    bench.reset();
    bench.run(3000);
    if (any_of(bench, 0, locked) >= 0) return std::string("lock was claimed");
    if (!bench.log().back().cal_fail) return std::string("cal_fail not raised");
    return std::string();
  }});

  // Thermometer steps at 0.45 of the tt ones, with the target on a code whose upper step is
  // bit 0: F/K near 14 codes. The gain stage raises cal_fail and lock is never claimed.
  cases.push_back({"ratio_above_12_codes", [&tt] {
    Table narrow = tt;
    for (double &code : narrow.therm) code *= 0.45;
    int coarse = band_for(narrow, 16);
    Bench bench(narrow, 209);
    bench.shift = place(narrow, 16, coarse, 12, 0);
    bench.top().fcw = 16;
    bench.reset();
    bench.run(3000);
    if (any_of(bench, 0, locked) >= 0) return std::string("lock was claimed");
    int gains = any_of(bench, 0, [](const Record &r) { return r.state == GAINS; });
    if (gains < 0) return std::string("normalization did not reach the gain stage");
    const Record &measured = bench.log()[gains];
    double ratio = 7.5 * measured.f / std::max(measured.k, 1);
    std::printf("  %s: measured F/K %.1f codes\n", case_name.c_str(), ratio);
    if (ratio <= 12.5) return format("measured F/K %.1f codes, not above 12", ratio);
    if (!bench.log().back().cal_fail) return std::string("cal_fail not raised");
    return std::string();
  }});

  // Readings too noisy to hold 16 cycles within 1 LSB: the watchdog reruns the start-up once,
  // then raises cal_fail
  auto watchdog_fail = [](Bench &bench) {
    bench.white = 50e-12;
    bench.top().fcw = 16;
    bench.reset();
    bench.run(2500);
    if (any_of(bench, 0, locked) >= 0) return std::string("lock was claimed");
    int first = any_of(bench, 0, [](const Record &r) { return r.state == TRACK; });
    if (first < 0) return std::string("the PI never started");
    if (any_of(bench, first, [](const Record &r) { return r.state == START; }) < 0)
      return std::string("the start-up was not rerun");
    if (!bench.log().back().cal_fail) return std::string("cal_fail not raised on the second miss");
    return std::string();
  };
  cases.push_back({"watchdog_rerun_then_cal_fail", [&tt, watchdog_fail] {
    Bench bench(tt, 210);
    return watchdog_fail(bench);
  }});

  // The same, then standby and wake with the noise gone: either cal_fail cleared and lock, or
  // cal_fail kept and no lock, never the two together
  cases.push_back({"watchdog_then_wake", [&tt, watchdog_fail] {
    Bench bench(tt, 210);
    std::string reason = watchdog_fail(bench);
    if (!reason.empty()) return "watchdog: " + reason;
    bench.white = 0;
    bench.standby(true);
    bench.run(30);
    size_t from = bench.now();
    bench.standby(false);
    bench.run_until(locked, 3000);
    bench.run(300);
    int both = any_of(bench, from, [](const Record &r) { return r.lock && r.cal_fail; });
    if (both >= 0) return format("lock and cal_fail together at cycle %d", both);
    const Record &last = bench.log().back();
    if (!last.lock && !last.cal_fail) return std::string("neither lock nor cal_fail after wake");
    std::printf("  %s: %s after wake\n", case_name.c_str(),
                last.lock ? "cal_fail cleared and lock" : "cal_fail kept and no lock");
    if (last.lock) {
      int locked_at = any_of(bench, from, locked);
      if (any_of(bench, locked_at, [](const Record &r) { return !r.lock; }) >= 0)
        return std::string("lock was not held");
      return lock_claims(bench, from);
    }
    return std::string();
  }});

  // FCW change while locked: full start-up with K measured again
  cases.push_back({"fcw_change_16_to_12", [&tt] {
    Bench bench(tt, 204);
    std::string reason = cold_start(bench, 16);
    if (!reason.empty()) return "first lock: " + reason;
    double k16 = bench.log().back().k;
    size_t from = bench.now();
    bench.top().fcw = 12;
    reason = settle(bench, from, 3000);
    if (!reason.empty()) return reason;
    if (any_of(bench, from, [](const Record &r) { return r.state == START; }) < 0)
      return std::string("the start-up was not rerun");
    if (any_of(bench, from, [](const Record &r) { return r.state == NORM_K; }) < 0)
      return std::string("K was not measured again");
    double ratio = bench.log().back().k / k16;
    if (ratio < 0.45 || ratio > 0.70) return format("K at FCW 12 is %.2f of K at 16", ratio);
    return std::string();
  }});

  // FCW written in standby acts on wake
  cases.push_back({"fcw_in_standby", [&tt] {
    Bench bench(tt, 205);
    std::string reason = cold_start(bench, 12);
    if (!reason.empty()) return "first lock: " + reason;
    double k12 = bench.log().back().k;
    bench.standby(true);
    bench.run(20);
    bench.top().fcw = 16;
    size_t from = bench.now();
    bench.run(60);
    if (any_of(bench, from, [](const Record &r) {
          return !r.park || r.fcw != 12 || r.state != STANDBY || r.lock; }) >= 0)
      return std::string("standby did not hold FCW 12 parked");
    from = bench.now();
    bench.standby(false);
    reason = settle(bench, from, 3000);
    if (!reason.empty()) return reason;
    if (bench.log().back().fcw != 16) return std::string("FCW 16 not taken on wake");
    double ratio = bench.log().back().k / k12;
    if (ratio < 1.4 || ratio > 2.2) return format("K at FCW 16 is %.2f of K at 12", ratio);
    return std::string();
  }});

  // Locked at FCW 16 and parked, FCW 13 written 0 to 4 cycles after the wake. Offset 2 is
  // taken on the edge where the wake wait decides. FCW 12 would let the tt search end on fine 15
  // now and then, whose upper step is above the F/K limit.
  for (int offset = 0; offset <= 4; ++offset) {
    cases.push_back({"fcw_after_wake_" + std::to_string(offset), [&tt, offset] {
      Bench bench(tt, 220 + offset);
      std::string reason = cold_start(bench, 16);
      if (!reason.empty()) return "first lock: " + reason;
      bench.standby(true);
      bench.run(30);
      size_t from = bench.now();
      bench.standby(false);
      bench.run(offset);
      bench.top().fcw = 13;
      reason = settle(bench, from, 3000);
      if (!reason.empty()) return reason;
      return restarted_at(bench, from, 13);
    }});
  }

  // Locked at FCW 12, FCW 16 written and standby 0 to 3 cycles later, then wake. Offset 1
  // parks on the start-up's first cycle.
  for (int offset = 0; offset <= 3; ++offset) {
    cases.push_back({"standby_after_fcw_" + std::to_string(offset), [&tt, offset] {
      Bench bench(tt, 230 + offset);
      std::string reason = cold_start(bench, 12);
      if (!reason.empty()) return "first lock: " + reason;
      size_t from = bench.now();
      bench.top().fcw = 16;
      bench.run(offset);
      bench.standby(true);
      bench.run(30);
      bench.standby(false);
      reason = settle(bench, from, 3000);
      if (!reason.empty()) return reason;
      return restarted_at(bench, from, 16);
    }});
  }

  // Preset start written in standby: held until wake, then the codes and integral come from the
  // registers
  cases.push_back({"preset_in_standby", [&tt] {
    int coarse = band_for(tt, 16);
    Bench bench(tt, 240);
    bench.shift = place(tt, 16, coarse, 12, 0);
    std::string reason = preset_lock(bench, 16, coarse, 12);
    if (!reason.empty()) return "preset lock: " + reason;
    bench.standby(true);
    bench.control(4, false);
    bench.run(20);
    size_t from = bench.now();
    bench.preset(coarse, 12, 7.5, therm_step(bench, coarse, 12) / 1e6,
                 fine_step(bench, coarse, 12) / 1e6);
    bench.run(40);
    if (any_of(bench, from, [](const Record &r) { return r.state != STANDBY || !r.park; }) >= 0)
      return std::string("the preset left standby");
    from = bench.now();
    bench.standby(false);
    reason = settle(bench, from, 600);
    if (!reason.empty()) return reason;
    if (any_of(bench, from, [](const Record &r) { return r.state == PRESET; }) < 0)
      return std::string("the preset did not run on wake");
    const Record &first = bench.log()[any_of(bench, from, [](const Record &r) { return r.state == TRACK; })];
    if (first.coarse != coarse || first.fine != 12 || std::fabs(first.integral - 7.5) > 0.01)
      return format("tracking started at coarse %d fine %d integral %.3f, preset %d, 12, 7.5",
                    first.coarse, first.fine, first.integral, coarse);
    return std::string();
  }});

  // Park during the start-up, then wake
  for (int phase : {COARSE, NORM_K, NORM_F}) {
    std::string name = phase == COARSE ? "park_in_coarse_search"
                     : phase == NORM_K ? "park_in_normalization_k" : "park_in_normalization_f";
    cases.push_back({name, [&tt, phase] {
      Bench bench(tt, 206 + phase);
      bench.top().fcw = 16;
      bench.reset();
      if (!bench.run_until([phase](const Record &r) { return r.state == phase; }, 2000))
        return std::string("the start-up never reached the state");
      bench.run(5);
      bench.standby(true);
      bench.run(50);
      if (!bench.log().back().park || bench.log().back().calibrated)
        return std::string("not parked, or calibrated before normalization ended");
      size_t from = bench.now();
      bench.standby(false);
      std::string reason = settle(bench, from, 3000);
      if (!reason.empty()) return reason;
      if (any_of(bench, from, [](const Record &r) { return r.state == START; }) < 0)
        return std::string("the wake did not rerun the start-up");
      return std::string();
    }});
  }

  // Standby held for 200 cycles: park stays, no loss of lock, no release
  for (int fcw : {12, 16}) {
    cases.push_back({"standby_hold_fcw" + std::to_string(fcw), [&tt, fcw] {
      Bench bench(tt, 210 + fcw);
      std::string reason = cold_start(bench, fcw);
      if (!reason.empty()) return "first lock: " + reason;
      bench.standby(true);
      bench.run(4);
      size_t from = bench.now();
      bench.run(200);
      if (any_of(bench, from, [](const Record &r) {
            return !r.park || r.lol || r.lock || r.state != STANDBY; }) >= 0)
        return std::string("park released, lock held or loss of lock raised in standby");
      from = bench.now();
      bench.standby(false);
      if (!bench.run_until([](const Record &r) { return !r.park; }, 10))
        return std::string("park was not released");
      if (bench.log().back().error != 0)
        return std::string("the first reading after park was not discarded");
      reason = settle(bench, from, RELOCK_LIMIT);
      if (!reason.empty()) return "wake: " + reason;
      return step_tracked(bench);
    }});
  }

  // Standby and wake after drift, from fine 1 and fine 30
  for (int start_fine : {1, 30}) {
    for (double drift : {0.01, -0.01, 0.05, -0.05}) {
      std::string name = format("wake_fine%d_drift_%+.0fpct", start_fine, drift * 100);
      cases.push_back({name, [&tt, start_fine, drift] {
        int coarse = band_for(tt, 16);
        Bench bench(tt, 300 + start_fine + static_cast<int>(drift * 1000));
        bench.shift = place(tt, 16, coarse, start_fine, 0);
        std::string reason = preset_lock(bench, 16, coarse, start_fine);
        if (!reason.empty()) return "preset lock: " + reason;
        bench.standby(true);
        bench.run(30);
        bench.speed *= 1 + drift;
        size_t from = bench.now();
        bench.standby(false);
        int cycles = 0;
        reason = settle(bench, from, RELOCK_LIMIT, &cycles);
        if (!reason.empty()) return reason;
        std::printf("  %s: hold from cycle %d, lock at %d, %s\n", case_name.c_str(), cycles - 17,
                    cycles - 1, summary(bench).c_str());
        return step_tracked(bench);
      }});
    }
  }

  // Slow drift that needs two fine carries and a coarse step. Lock and lol hold from the start
  // of the ramp to the coarse step, the true error stays within 1 LSB around each fine carry,
  // and the loop locks again after the coarse step's search.
  cases.push_back({"drift_ramp_carries", [&tt] {
    int coarse = band_for(tt, 16);
    Bench bench(tt, 401);
    bench.shift = place(tt, 16, coarse, 29, 0);
    std::string reason = preset_lock(bench, 16, coarse, 29);
    if (!reason.empty()) return "preset lock: " + reason;
    size_t from = bench.now();
    double total = 3.5 * fine_step(bench, coarse, 29) / (16 * FREF);
    int cycles = 8000;
    for (int k = 0; k < cycles; ++k) {
      bench.speed *= std::pow(1 + total, 1.0 / cycles);
      bench.step();
    }
    reason = settle(bench, from, 1000, nullptr, false);
    if (!reason.empty()) return reason;
    const auto &log = bench.log();
    if (log.back().coarse != coarse + 1)
      return format("coarse %d, expected %d", log.back().coarse, coarse + 1);
    int band_step = any_of(bench, from, [coarse](const Record &r) { return r.coarse != coarse; });
    int dropped = any_of(bench, from, [](const Record &r) { return !r.lock || r.lol; });
    if (dropped >= 0 && dropped < band_step)
      return format("lock dropped at cycle %d, %d cycles before the coarse step", dropped,
                    band_step - dropped);
    std::vector<size_t> carries;
    for (size_t k = from + 1; k < static_cast<size_t>(band_step); ++k)
      if (log[k].state == TRACK && log[k].fine == log[k - 1].fine + 1) carries.push_back(k);
    if (carries.size() < 2) return format("%zu fine carries", carries.size());
    for (size_t carry : carries) {
      double peak = 0;
      for (size_t k = carry - 8; k < carry + 32; ++k)
        if (std::fabs(log[k].true_error) > std::fabs(peak)) peak = log[k].true_error;
      std::printf("  %s: carry to fine %d at cycle %zu, peak true error %+.2f LSB\n",
                  case_name.c_str(), log[carry].fine, carry, peak);
      if (std::fabs(peak) > 1.0)
        return format("true error %+.2f LSB around the carry to fine %d", peak, log[carry].fine);
    }
    return std::string();
  }});

  // Frequency step that pins the thermometer. Locked at fine 17 with the integral at 12.5, the
  // ring slows by 3.5 codes, one code past the thermometer's end, which slips about 0.1 LSB a
  // cycle once clamped. The clamp starts no carry, but held for 16 cycles it starts a
  // re-acquisition, as the slip does, and fine must step once to 16 and lock again
  // within 128 cycles, as after a supply step. F is preset to the step from 17 to 16 so that the
  // carry's shift matches it.
  cases.push_back({"therm_clamp_step", [&tt] {
    Bench bench(tt, 402);
    std::string reason;
    double code = lock_at_fine_17(bench, tt, 16, -5.5, 12.5, reason);
    if (!reason.empty()) return reason;
    bench.speed *= 1 - 3.5 * code / (16 * FREF);
    size_t from = bench.now();
    bench.run(400);
    if (any_of(bench, from, [](const Record &r) { return r.therm == 15; }) < 0)
      return std::string("the step did not pin the thermometer");
    const auto &log = bench.log();
    int carry = any_of(bench, from, [](const Record &r) { return r.fine != 17; });
    if (carry < 0 || log[carry].fine != 16) return std::string("fine did not step to 16");
    int changes = 0;
    for (size_t k = from + 1; k < log.size(); ++k)
      if (log[k].fine != log[k - 1].fine || log[k].coarse != log[k - 1].coarse) ++changes;
    int dropped = any_of(bench, from, [](const Record &r) { return r.lol || !r.lock; });
    int relock = -1;
    if (dropped >= 0) relock = any_of(bench, static_cast<size_t>(dropped), [](const Record &r) { return r.lock; });
    double top = 0, peak = 0;
    for (size_t k = from; k < static_cast<size_t>(carry); ++k) top = std::max(top, log[k].integral);
    for (size_t k = from; k < log.size(); ++k)
      if (std::fabs(log[k].true_error) > std::fabs(peak)) peak = log[k].true_error;
    std::string held = dropped < 0 ? std::string("lock held")
                     : relock < 0 ? format("lock dropped %d cycles after the step, no relock", dropped - static_cast<int>(from))
                                  : format("lock dropped %d and back %d cycles after the step",
                                           dropped - static_cast<int>(from), relock - static_cast<int>(from));
    std::printf("  %s: fine to 16 %d cycles after the step (%s), integral up to %.2f, %s, "
                "peak true error %+.2f LSB\n", case_name.c_str(), carry - static_cast<int>(from),
                log[carry].state == TRACK ? "carry" : "re-acquisition", top, held.c_str(), peak);
    if (changes != 1) return format("%d code changes, expected one", changes);
    if (dropped >= 0 && (relock < 0 || relock - static_cast<int>(from) > 128))
      return std::string("no relock within 128 cycles of the step");
    reason = settle(bench, from, 1, nullptr, false);
    if (!reason.empty()) return reason;
    if (log.back().fine != 16) return format("fine %d, expected 16", log.back().fine);
    return std::string();
  }});

  // Frequency step in lock that moves the lock point from therm 4.5 to 14.6, past the upper
  // carry threshold but inside the thermometer, as the 3% supply droop of the model bench does
  // at sc. The loop sits at fine 17, as in the clamp case, because the ss-like macro's step from
  // 16 to 15 is its uneven major carry. Relock is read as the model bench reads it: cycles from
  // the step to the first of 16 in tracking with the logic's error within one LSB, limit 128.
  // On the tt macro the error passes 4 LSB and lock is lost, on the sc macro it does not.
  std::vector<std::pair<std::string, const Table *>> droop_tables = {{"tt", &tt}};
  if (ss) droop_tables.push_back({"sc", ss});
  for (const auto &[label, table] : droop_tables) {
    cases.push_back({"supply_step_" + label, [table] {
      Bench bench(*table, 404);
      std::string reason;
      double code = lock_at_fine_17(bench, *table, 12, 2.5, 4.5, reason);
      if (!reason.empty()) return reason;
      bench.speed *= 1 - 10.1 * code / (12 * FREF);
      size_t from = bench.now();
      bench.run(200);
      const auto &log = bench.log();
      int relock = -1, run = 0;
      for (size_t k = from; k < log.size() && relock < 0; ++k) {
        run = (log[k].state == TRACK && std::fabs(log[k].error) <= 1.0) ? run + 1 : 0;
        if (run == 16) relock = static_cast<int>(k - 15 - from);
      }
      int changes = 0;
      for (size_t k = from + 1; k < log.size(); ++k)
        if (log[k].fine != log[k - 1].fine || log[k].coarse != log[k - 1].coarse) ++changes;
      int moved = any_of(bench, from, [](const Record &r) { return r.fine != 17; });
      int dropped = any_of(bench, from, [](const Record &r) { return !r.lock; });
      double peak = 0;
      for (size_t k = from; k < log.size(); ++k)
        if (std::fabs(log[k].true_error) > std::fabs(peak)) peak = log[k].true_error;
      std::string fine = moved < 0 ? std::string("fine kept")
                       : format("fine to %d %d cycles after the step (%s)", log[moved].fine,
                                moved - static_cast<int>(from),
                                log[moved].state == TRACK ? "carry" : "re-acquisition");
      std::string lock = dropped < 0 ? std::string("lock held")
                       : format("lock dropped %d cycles after the step", dropped - static_cast<int>(from));
      std::printf("  %s: relock %d cycles after the step, %s, %s, peak true error %+.2f LSB\n",
                  case_name.c_str(), relock, fine.c_str(), lock.c_str(), peak);
      if (relock < 0 || relock > 128) return format("relock %d cycles after the step, limit 128", relock);
      if (changes != 1 || log.back().fine != 16)
        return format("%d code changes, fine %d, expected one step to 16", changes, log.back().fine);
      return settle(bench, from, 1, nullptr, false);
    }});
  }

  // Reset in the middle of the fine search
  cases.push_back({"reset_in_search", [&tt] {
    Bench bench(tt, 403);
    bench.top().fcw = 16;
    bench.reset();
    if (!bench.run_until([](const Record &r) { return r.state == FINE; }, 2000))
      return std::string("the search never started");
    bench.run(7);
    bench.top().rst_n = 0;
    bench.top().eval();
    auto &top = bench.top();
    if (top.coarse != 8 || top.fine != 0 || top.therm != 0x7f || top.park ||
        top.dither != CODE_MIDDLE || top.lock || top.state != RESET)
      return std::string("outputs not at their reset values during reset");
    bench.run(2);
    bench.top().rst_n = 1;
    size_t from = bench.now();
    return settle(bench, from, 3000);
  }});

  // Refused FCW values leave the loop as it was
  for (int value : {0, 11, 17, 31}) {
    cases.push_back({"refused_fcw_" + std::to_string(value), [&tt, value] {
      Bench bench(tt, 500 + value);
      std::string reason = cold_start(bench, 14);
      if (!reason.empty()) return "first lock: " + reason;
      size_t from = bench.now();
      bench.top().fcw = value;
      bench.run(10);
      if (!bench.log().back().fcw_error) return std::string("fcw_error not raised");
      bench.top().fcw = 14;
      bench.run(10);
      if (bench.log().back().fcw_error) return std::string("fcw_error not cleared");
      if (any_of(bench, from, [](const Record &r) {
            return r.state != TRACK || !r.lock || r.fcw != 14; }) >= 0)
        return std::string("the refused word changed the loop");
      return std::string();
    }});
  }

  // Second macro, ss-like: large F and an uneven major carry
  if (ss) {
    for (int fcw : {12, 16}) {
      cases.push_back({"ss_cold_start_fcw" + std::to_string(fcw), [ss, fcw] {
        Bench bench(*ss, 600 + fcw);
        return cold_start(bench, fcw);
      }});
    }
  }
  return cases;
}

// Output ports in one word: coarse from bit 0, then fine, therm, park, dither, reg_read_data,
// lock, lol, cal_fail, calibrated, fcw_error and state at bit 44
uint64_t output_word(const Vlogic_harness &top) {
  uint64_t word = top.coarse;
  word |= uint64_t(top.fine) << 4;
  word |= uint64_t(top.therm) << 9;
  word |= uint64_t(top.park) << 24;
  word |= uint64_t(top.dither) << 25;
  word |= uint64_t(top.reg_read_data) << 31;
  word |= uint64_t(top.lock) << 39;
  word |= uint64_t(top.lol) << 40;
  word |= uint64_t(top.cal_fail) << 41;
  word |= uint64_t(top.calibrated) << 42;
  word |= uint64_t(top.fcw_error) << 43;
  word |= uint64_t(top.state) << 44;
  return word;
}

// The run of the cold_start_fcw case, held in lock for some more cycles and written out for
// the gate-level replay. The first line is the state after reset and each further line is one
// reference cycle: the inputs as they stand at the falling edge, then the outputs after the
// rising and after the falling edge, in hex. Register writes fall between edges and would be
// lost, so the run makes none.
int write_replay(const Table &table, int fcw, int hold, const char *path) {
  FILE *file = std::fopen(path, "w");
  if (!file) {
    std::fprintf(stderr, "logic bench: cannot write %s\n", path);
    return 2;
  }
  step_ratio = STEP_RATIO_NEAR;
  Bench bench(table, 100 + fcw);
  int rises = 0;
  uint64_t rise = 0;
  bench.on_edge = [&](bool falling) {
    const Vlogic_harness &top = bench.top();
    if (!falling) {
      ++rises;
      rise = output_word(top);
      return;
    }
    if (rises == 0) rise = output_word(top);
    std::fprintf(file, "%x %02x %02x %02x %02x %x %02x %02x %012llx %012llx\n", top.rst_n, top.fcw,
                 top.tdc, top.cnt2, top.cnt6, top.reg_write, top.reg_address, top.reg_write_data,
                 static_cast<unsigned long long>(rise),
                 static_cast<unsigned long long>(output_word(top)));
  };

  std::string reason = cold_start(bench, fcw);
  size_t held_from = bench.now();
  if (reason.empty()) {
    bench.run(hold);
    if (any_of(bench, held_from, [](const Record &r) { return !r.lock || r.lol; }) >= 0)
      reason = "lock was not held";
  }
  std::fclose(file);
  if (!reason.empty()) {
    std::printf("FAIL replay_fcw%d: %s\n", fcw, reason.c_str());
    return 1;
  }
  std::printf("PASS replay_fcw%d\n", fcw);
  std::printf("cycles = %zu\n", bench.now());
  return 0;
}

// Cold starts from reset over fixed seeds at each FCW of 12 to 16, counted rather than judged:
// cal_fail, no lock within the limit, and the cycles to lock of those that locked.
int cold_start_scan(const Table &table, int seeds, int limit) {
  step_ratio = STEP_RATIO_NEAR;
  int all_fails = 0, all_unlocked = 0;
  for (int fcw = 12; fcw <= 16; ++fcw) {
    int fails = 0, unlocked = 0, fastest = limit, slowest = 0;
    for (int seed = 0; seed < seeds; ++seed) {
      Bench bench(table, 20000 + 1000 * fcw + seed);
      bench.top().fcw = fcw;
      bench.reset();
      int cycle = -1;
      for (int k = 0; k < limit && cycle < 0; ++k) {
        bench.step();
        const Record &last = bench.log().back();
        if (last.cal_fail) break;
        if (last.lock) cycle = k + 1;
      }
      if (bench.log().back().cal_fail) {
        ++fails;
      } else if (cycle < 0) {
        ++unlocked;
      } else {
        fastest = std::min(fastest, cycle);
        slowest = std::max(slowest, cycle);
      }
    }
    std::printf("scan %s fcw %d: starts %d, cal_fail %d, no_lock %d, lock_cycles %d to %d\n",
                table.name.c_str(), fcw, seeds, fails, unlocked, fastest, slowest);
    all_fails += fails;
    all_unlocked += unlocked;
  }
  std::printf("scan %s: starts %d, cal_fail %d, no_lock %d\n", table.name.c_str(), 5 * seeds, all_fails,
              all_unlocked);
  return 0;
}

}  // namespace

int main(int argc, char **argv) {
  if (argc == 5 && std::string(argv[1]) == "--scan")
    return cold_start_scan(read_table(argv[4]), std::atoi(argv[2]), std::atoi(argv[3]));
  if (argc == 6 && std::string(argv[1]) == "--replay")
    return write_replay(read_table(argv[5]), std::atoi(argv[2]), std::atoi(argv[3]), argv[4]);
  if (argc < 2) {
    std::fprintf(stderr, "usage: %s TABLE [TABLE...]\n       %s --replay FCW HOLD FILE TABLE\n"
                 "       %s --scan SEEDS CYCLES TABLE\n", argv[0], argv[0], argv[0]);
    return 2;
  }
  Table tt = read_table(argv[1]);
  std::unique_ptr<Table> ss;
  if (argc > 2) ss = std::make_unique<Table>(read_table(argv[2]));

  // The whole list near the nominal step, then at the ff-like and ss-like steps
  std::vector<Case> cases;
  for (double ratio : {STEP_RATIO_NEAR, STEP_RATIO_FF, STEP_RATIO_SS}) {
    for (const Case &test : case_list(tt, ss.get())) {
      cases.push_back(test);
      cases.back().ratio = ratio;
      if (ratio != STEP_RATIO_NEAR)
        cases.back().name = (ratio < 1 ? "ff_step_" : "ss_step_") + test.name;
    }
  }
  for (Case &test : estimate_cases(tt)) cases.push_back(test);
  for (Case &test : recovery_cases(tt, ss.get())) {
    cases.push_back(test);
    cases.back().ratio = STEP_RATIO_NEAR;
  }

  int failures = 0;
  const char *dump_case = std::getenv("LOGIC_BENCH_DUMP");
  for (const Case &test : cases) {
    dump_name = (dump_case && test.name == dump_case) ? test.name + ".csv" : "";
    step_ratio = test.ratio;
    case_name = test.name;
    std::string reason = test.body();
    if (reason.empty()) {
      std::printf("PASS %s\n", test.name.c_str());
    } else {
      std::printf("FAIL %s: %s\n", test.name.c_str(), reason.c_str());
      ++failures;
    }
    std::fflush(stdout);
  }
  std::printf("cases = %zu\n", cases.size());
  std::printf("failures = %d\n", failures);
  return 0;
}
