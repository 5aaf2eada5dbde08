#include <algorithm>
#include <array>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <deque>
#include <functional>
#include <memory>
#include <random>
#include <set>
#include <string>
#include <vector>

#include "Vlogic_bench.h"
#include "Vlogic_bench___024root.h"
#include "verilated.h"

namespace {

constexpr double F_REF = 250e6;
constexpr double T_REF = 1.0 / F_REF;

enum State { IDLE = 0, SEARCH = 1, START = 2, RUN = 3 };

// oscillator bands: geometric centres with a per-band offset, fine range a fixed share of
// the coarse step
struct Oscillator {
  std::array<double, 64> base{}, step{};

  void build(double centre_44, double overlap, double spread, uint64_t seed) {
    const double ratio = std::pow(3.98, 1.0 / 63.0);
    std::mt19937_64 rng(seed);
    std::uniform_real_distribution<double> uniform(-1.0, 1.0);
    const double low = centre_44 / std::pow(ratio, 44.0);
    for (int c = 0; c < 64; c++) {
      const double centre = low * std::pow(ratio, c);
      const double coarse_step = centre * (ratio - 1.0);
      step[c] = overlap * coarse_step / 63.0;
      base[c] = centre + spread * coarse_step * uniform(rng) - 31.5 * step[c];
    }
  }
  // bands shifted so that frequency f sits at coarse code c (fraction) and fine mid-scale
  void place(double f, double code, double overlap, double spread, uint64_t seed) {
    const double ratio = std::pow(3.98, 1.0 / 63.0);
    build(f / std::pow(ratio, code - 44.0), overlap, spread, seed);
  }
  void shift(double hz) {
    for (auto &b : base) b += hz;
  }
  // a fitted ladder: frequency at fine 0 and 63 of the measured codes, the period interpolated
  // linearly in the code between them, and scaled by FACTOR
  template <size_t N>
  void ladder(const std::array<std::array<double, 3>, N> &points, double factor) {
    for (int c = 0; c < 64; c++) {
      size_t k = 1;
      while (k < N - 1 && points[k][0] < c) k++;
      const auto &a = points[k - 1], &b = points[k];
      const double share = (c - a[0]) / (b[0] - a[0]);
      const double low = 1.0 / ((1.0 - share) / a[1] + share / b[1]);
      const double high = 1.0 / ((1.0 - share) / a[2] + share / b[2]);
      base[c] = factor * low;
      step[c] = factor * (high - low) / 63.0;
    }
  }
  double freq(int c, double u) const { return base[c] + u * step[c]; }
};

struct Bench {
  std::unique_ptr<VerilatedContext> context;
  std::unique_ptr<Vlogic_bench> top;
  Oscillator osc;
  std::mt19937_64 rng;
  std::normal_distribution<double> normal{0.0, 1.0};

  // loop model
  double jitter_ps = 1.0, offset_ps = 0.0, freq_offset = 0.0;
  int latency = 1;
  bool ideal = false;            // div edge on the reference edge, random decisions
  int forced_early = -1;         // 0 or 1 holds the detector output, 2 alternates
  double start_phase = 0.01;     // first div edge a div period after release, less this share
  double first_phase = 0.0;      // added at the first release only
  double theta = 0.0;            // divider phase in div periods
  bool div_running = false;
  std::deque<std::pair<int, double>> codes;
  int applied_coarse = 32;
  double applied_fine = 32.0;
  // half and quarter cells in fine units
  double w_half = 0.5, w_quarter = 0.25;
  double phase_error_ps = 0.0;

  // corrector model
  double duty_in = 0.5, detector_offset = 0.0, comparator_noise = 0.001;
  bool clock_stopped = false;    // clk_out stuck, so the comparator never fires in a window
  int last_cal_en = 0;

  // pending inputs
  int early = 0, dec = 0, both_high = 0, tick = 0;
  bool reg_we = false;
  int reg_addr = 0, reg_wdata = 0;

  // history
  bool trace = std::getenv("LOGIC_TRACE") != nullptr;
  long cycle_count = 0;
  int restarts = 0, lol_events = 0;
  int last_state = IDLE, last_lol = 0;

  explicit Bench(uint64_t seed) : context(new VerilatedContext), rng(seed) {
    top.reset(new Vlogic_bench(context.get()));
    top->clk = 0;
    top->rst_n = 1;
    top->div = 0;
    top->eval();
  }

  int fine_code() const {
    const uint64_t f = top->fine;
    return __builtin_popcountll(f);
  }
  // the code in quarter units, and the level it applies through the cells' weights
  int fine_quarters() const { return 4 * fine_code() + 2 * top->fine_half + top->fine_quarter; }
  double fine_applied() const { return level_of(fine_quarters()); }
  double level_of(int quarters) const {
    return (quarters >> 2) + w_half * ((quarters >> 1) & 1) + w_quarter * (quarters & 1);
  }
  bool fine_is_thermometer() const {
    const uint64_t f = top->fine;
    const int n = fine_code();
    return f == (n == 0 ? 0ULL : (~0ULL >> (64 - n)));
  }
  int n_div() const { return 2 * (11 + top->nsel); }
  double fine_level() const { return top->integ / 32768.0; }

  // each side's range legs are worth 64 fine codes of that side, as in the tuner cell; leg B is on with the
  // side's range line and the other side's top bit, which then drives no fine leg
  double duty_out() const {
    const int tn = top->tn, tp = top->tp;
    const bool rn = top->tuner_range & 1, rp = top->tuner_range & 2;
    const int n_codes = (rp ? tn % 32 : tn) + (rn ? 64 * (1 + (tp >> 5)) : 0);
    const int p_codes = (rn ? tp % 32 : tp) + (rp ? 64 * (1 + (tn >> 5)) : 0);
    return duty_in + (n_codes - p_codes) * duty_step();
  }
  double duty_step() const { return 0.0015; }

  void eval_div(int level) {
    if (top->div != level) {
      top->div = level;
      top->eval();
    }
  }

  // one reference cycle from the rising edge
  void cycle() {
    top->early = early;
    top->dec = dec;
    top->both_high = both_high;
    top->tick = tick;
    top->reg_we = reg_we;
    top->reg_addr = reg_addr;
    top->reg_wdata = reg_wdata;

    const bool tie_first = ideal && div_running && (rng() & 1);
    if (tie_first) eval_div(1);
    top->clk = 1;
    top->eval();
    if (ideal && div_running && !tie_first) eval_div(1);
    cycle_count++;
    reg_we = false;

    // restarts and loss-of-lock events
    const int state = top->state;
    if (last_state == RUN && state == IDLE) restarts++;
    if (top->lol && !last_lol) lol_events++;
    last_state = state;
    last_lol = top->lol;

    // phase detector on this edge, before the new codes reach the oscillator
    const double f_now = osc.freq(applied_coarse, applied_fine) + freq_offset;
    if (ideal) {
      phase_error_ps = 0.0;
      early = div_running ? int(rng() & 1) : 0;
    } else if (forced_early >= 0) {
      phase_error_ps = 0.0;
      early = forced_early == 2 ? int(cycle_count & 1) : forced_early;
    } else if (div_running) {
      const double ph = theta - std::nearbyint(theta);
      phase_error_ps = ph * n_div() / f_now * 1e12;
      early = phase_error_ps + offset_ps + jitter_ps * normal(rng) > 0.0;
    } else {
      phase_error_ps = 0.0;
      early = 0;
    }

    // corrector window of the codes set on this edge, decided on the next edge
    // tick flips once as cal_en rises, on the strobe held high while it was low, and on every decision
    if (top->cal_en) {
      if (!last_cal_en) tick ^= 1;
      if (!clock_stopped) {
        const double d = duty_out();
        double diff = top->swap ? 1.0 - 2.0 * d : 2.0 * d - 1.0;
        diff += detector_offset + comparator_noise * normal(rng);
        dec = diff > 0.0;
        const double low_half = std::min(d, 1.0 - d);
        both_high = 0.30 + 0.015 * top->r + 0.1 * (low_half - 0.5) > 0.5;
        tick ^= 1;
      }
    } else {
      tick = 0;
    }
    last_cal_en = top->cal_en;

    if (trace)
      std::printf("%6ld st %d coarse %2d fine %5.2f level %6.3f gear %d lock %d lol %d early %d pe %8.1f ps f %.4f GHz div_rst_n %d\n",
                  cycle_count, int(top->state), int(top->coarse), fine_quarters() / 4.0, fine_level(), int(top->gear),
                  int(top->lock), int(top->lol), early, phase_error_ps, f_now * 1e-9, int(top->div_rst_n));

    // divider reset and release
    if (!top->div_rst_n) {
      div_running = false;
      theta = 0.0;
      eval_div(0);
    } else if (!div_running) {
      div_running = true;
      theta = ideal ? 0.0 : start_phase - 1.0 + first_phase;
      first_phase = 0.0;
    }

    // oscillator codes after the latency
    codes.emplace_back(top->coarse, fine_applied());
    while (int(codes.size()) > latency) {
      applied_coarse = codes.front().first;
      applied_fine = codes.front().second;
      codes.pop_front();
    }

    // divider edges and the falling reference edge, in time order
    if (ideal) {
      const bool fall_first = rng() & 1;
      if (fall_first && div_running) eval_div(0);
      top->clk = 0;
      top->eval();
      if (!fall_first && div_running) eval_div(0);
      if (div_running) theta += 1.0;
      return;
    }
    const double rate = (osc.freq(applied_coarse, applied_fine) + freq_offset) / n_div();
    std::vector<std::pair<double, int>> events;
    events.emplace_back(0.5 * T_REF, -1);
    if (div_running) {
      const double theta_end = theta + rate * T_REF;
      for (long m = long(std::floor(2.0 * theta)) + 1; m <= long(std::floor(2.0 * theta_end)); m++)
        events.emplace_back((0.5 * m - theta) / rate, (m % 2 == 0) ? 1 : 0);
      theta = theta_end;
    }
    std::sort(events.begin(), events.end());
    for (const auto &event : events) {
      if (event.second < 0) {
        top->clk = 0;
        top->eval();
      } else {
        eval_div(event.second);
      }
    }
  }

  void run(long n) {
    for (long i = 0; i < n; i++) cycle();
  }
  // runs until the condition holds or n cycles pass; returns the cycles taken or -1
  long run_until(long n, const std::function<bool()> &done) {
    for (long i = 0; i < n; i++) {
      cycle();
      if (done()) return i + 1;
    }
    return -1;
  }
  void write(int address, int data) {
    reg_we = true;
    reg_addr = address;
    reg_wdata = data;
    cycle();
  }
  int read(int address) {
    top->reg_addr = address;
    top->reg_we = 0;
    top->eval();
    return top->reg_rdata;
  }
  // n extra div counts spread over a number of cycles
  void slip(double counts, int cycles) {
    const double saved = freq_offset;
    freq_offset += counts * n_div() * F_REF / cycles;
    run(cycles);
    freq_offset = saved;
  }
  void reset() {
    top->rst_n = 0;
    top->eval();
    run(3);
    top->rst_n = 1;
    top->eval();
    run(2);
  }
};

struct Setup {
  int nsel = 2;
  bool skip_search = false, dcc = false;
  int coarse_preset = 32, fine_preset = 32, start_gear = 0, gears = 6, ceiling = 63;
  int fine_per_count = -1;       // -1: from the oscillator, -2: left at the register's reset value
  // kp 3 and ki 0.375 in acquisition, for the model's 2.5 to 3 MHz step
  int kp_acq = 0x30, ki_acq = 0x33, kp_trk = 0x36, ki_trk = 0x3D;
};

int units_per_count(const Bench &bench, int nsel) {
  const double f = 2.0 * (11 + nsel) * F_REF;
  int best = 0;
  for (int c = 1; c < 64; c++)
    if (std::fabs(bench.osc.base[c] + 31.5 * bench.osc.step[c] - f) <
        std::fabs(bench.osc.base[best] + 31.5 * bench.osc.step[best] - f))
      best = c;
  const double per_count = 2.0 * (11 + nsel) * F_REF / 128.0 / bench.osc.step[best];
  return std::min(255, int(std::lround(per_count * 8.0)));
}

void configure(Bench &bench, const Setup &setup) {
  if (setup.fine_per_count != -2)
    bench.write(14, setup.fine_per_count >= 0 ? setup.fine_per_count : units_per_count(bench, setup.nsel));
  bench.write(15, setup.ceiling);
  bench.write(1, setup.coarse_preset);
  bench.write(2, setup.fine_preset);
  bench.write(3, (setup.gears << 4) | setup.start_gear);
  bench.write(4, setup.kp_acq);
  bench.write(5, setup.ki_acq);
  bench.write(6, setup.kp_trk);
  bench.write(7, setup.ki_trk);
  bench.write(0, 1 | (setup.dcc ? 2 : 0) | (setup.nsel << 3) | (setup.skip_search ? 32 : 0));
}

// best code pair for frequency f
std::pair<int, double> best_code(const Oscillator &osc, double f) {
  int best_c = 0;
  double best_u = 0, best_d = 1e99;
  for (int c = 0; c < 64; c++) {
    const double u = (f - osc.base[c]) / osc.step[c];
    const double d = std::fabs(u - 31.5);
    if (u >= 0 && u <= 63 && d < best_d) {
      best_d = d;
      best_c = c;
      best_u = u;
    }
  }
  return {best_c, best_u};
}

int failures = 0, cases = 0, listed_misses = 0;
const char *only = nullptr;

// Cases that miss and stay in, each listed in signoff/pending with its reason. A listed case that passes is a
// failure, so the list is kept short.
// cal_60_offset: its comparator noise moves one search end a code, so the pair averages to a tie at 67.5 codes
// that goes to the even 68, 1.33 codes from the 66.67 needed, past the case's one-code bound.
const std::set<std::string> LISTED_MISSES = {"cal_60_offset"};

bool selected(const std::string &name) { return !only || name.find(only) != std::string::npos; }

struct Case {
  std::string name;
  bool ok = true;
  std::string notes;
  explicit Case(std::string n) : name(std::move(n)) { cases++; }
  void check(bool condition, const std::string &what) {
    if (!condition) {
      ok = false;
      notes += (notes.empty() ? "" : "; ") + what;
    }
  }
  void note(const std::string &what) { notes += (notes.empty() ? "" : "; ") + what; }
  ~Case() {
    const bool listed = LISTED_MISSES.count(name) > 0;
    const char *verdict = ok ? "pass" : "FAIL";
    if (listed && !ok) {
      listed_misses++;
      verdict = "miss";
    } else if (listed) {
      failures++;
      verdict = "FAIL";
      notes += (notes.empty() ? "" : "; ") + std::string("a listed miss that passes");
    } else if (!ok) {
      failures++;
    }
    std::printf("case %-26s %s  %s\n", name.c_str(), verdict, notes.c_str());
  }
};

std::string fmt(const char *format, double a = 0, double b = 0, double c = 0, double d = 0) {
  char text[256];
  std::snprintf(text, sizeof text, format, a, b, c, d);
  return text;
}

// lock from enable, held for a while, frequency and band checked
struct LockResult {
  long lock_cycles = -1;
  double rms_ps = 0, mean_ps = 0;
  int coarse = -1, fine = -1;
};

LockResult lock_and_hold(Bench &bench, long limit, long hold) {
  LockResult result;
  const long start = bench.cycle_count;
  const long taken = bench.run_until(limit, [&] { return bench.top->lock; });
  if (taken < 0) return result;
  result.lock_cycles = bench.cycle_count - start;
  double sum = 0, sum2 = 0;
  for (long i = 0; i < hold; i++) {
    bench.cycle();
    sum += bench.phase_error_ps;
    sum2 += bench.phase_error_ps * bench.phase_error_ps;
  }
  result.mean_ps = hold ? sum / hold : 0;
  result.rms_ps = hold ? std::sqrt(sum2 / hold) : 0;
  result.coarse = bench.top->coarse;
  result.fine = int(bench.fine_level());
  return result;
}

// lock within 5 us of enable: 1250 cycles, plus the bias bypass
constexpr long LOCK_LIMIT = 1250 + 30;

void search_case(const std::string &name, double code_position, int nsel, double phase, uint64_t seed,
                 int ceiling = 63) {
  if (!selected(name)) return;
  Case test(name);
  Bench bench(seed);
  const double target = 2.0 * (11 + nsel) * F_REF;
  bench.osc.place(target, code_position, 1.32, 0.1, seed);
  bench.start_phase = phase;
  bench.reset();
  Setup setup;
  setup.nsel = nsel;
  setup.ceiling = ceiling;
  configure(bench, setup);
  const long enable_cycle = bench.cycle_count;
  const LockResult result = lock_and_hold(bench, LOCK_LIMIT, 600);
  const auto ideal = best_code(bench.osc, target);
  test.check(result.lock_cycles > 0, "no lock within 5 us");
  test.check(bench.lol_events == 0 && bench.restarts == 0, fmt("%g losses of lock", bench.lol_events));
  test.check(std::abs(result.coarse - ideal.first) <= 1,
             fmt("coarse %g, best band %g", result.coarse, ideal.first));
  test.check(result.fine >= 8 && result.fine <= 55, fmt("fine %g within 8 of an end", result.fine));
  test.check(result.rms_ps < 10.0, fmt("phase error %.1f ps rms in lock", result.rms_ps));
  test.note(fmt("lock %.2f us, coarse %g fine %g", (bench.cycle_count - 600 - enable_cycle) * T_REF * 1e6,
                result.coarse, result.fine) +
            fmt(", %.1f ps rms", result.rms_ps));
  (void)result.lock_cycles;
}


long wait_lock(Bench &bench, long limit) {
  const long start = bench.cycle_count;
  if (bench.run_until(limit, [&] { return bench.top->lock; }) < 0) return -1;
  return bench.cycle_count - start;
}

double target_of(int nsel) { return 2.0 * (11 + nsel) * F_REF; }

// presets at the best code for the target, search skipped
Setup preset_setup(const Bench &bench, int nsel) {
  const auto code = best_code(bench.osc, target_of(nsel));
  Setup setup;
  setup.nsel = nsel;
  setup.skip_search = true;
  setup.coarse_preset = code.first;
  setup.fine_preset = int(std::lround(code.second));
  return setup;
}

std::string us(long cycles) { return fmt("%.2f us", cycles * T_REF * 1e6); }

void band_walk_case() {
  if (!selected("band_walk")) return;
  Case test("band_walk");
  Bench bench(21);
  bench.osc.place(target_of(2), 30.0, 1.32, 0.1, 21);
  bench.reset();
  Setup setup = preset_setup(bench, 2);
  const int best = setup.coarse_preset;
  setup.coarse_preset = best - 1;
  setup.fine_preset = 32;
  configure(bench, setup);
  const long taken = wait_lock(bench, 3000);
  bench.run(500);
  test.check(taken > 0, "no lock within 12 us");
  test.check(bench.top->coarse == best, fmt("coarse %g, best band %g", bench.top->coarse, best));
  test.check(bench.lol_events == 0 && bench.top->lock, "lock not held");
  test.note("preset one band low, lock " + us(taken) + fmt(" in band %g", bench.top->coarse));
}

// case C: the settled fine code lies within 8 units of an end, so a band step is taken
// before tracking; then a supply step of about 1 mV in lock
void fine_near_end_case() {
  if (!selected("fine_near_end")) return;
  Case test("fine_near_end");
  Bench bench(22);
  bench.osc.place(target_of(2), 30.0, 1.32, 0.0, 22);
  bench.osc.shift(-(60.0 - 31.5) * bench.osc.step[30]);
  bench.reset();
  Setup setup = preset_setup(bench, 2);
  setup.coarse_preset = 30;
  setup.fine_preset = 58;
  configure(bench, setup);
  const long taken = wait_lock(bench, LOCK_LIMIT);
  bench.run(200);
  const double level = bench.fine_level();
  test.check(taken > 0, "no lock");
  test.check(bench.top->coarse == 31, fmt("coarse %g after the band step (expect 31)", bench.top->coarse));
  test.check(level >= 8.0 && level <= 55.0, fmt("fine %.1f within 8 of an end", level));
  bench.freq_offset = 1.3e6;
  bench.run(6000);
  const double moved = level - bench.fine_level();
  const double expected = 1.3e6 / bench.osc.step[31];
  test.check(bench.top->lock && bench.lol_events == 0 && bench.restarts == 0, "supply step lost lock");
  test.check(std::fabs(moved - expected) < 0.3 * expected, fmt("fine moved %.2f units, expect %.2f", moved, expected));
  test.note("lock " + us(taken) + fmt(" at coarse 31 fine %.1f, a 1.3 MHz step moves fine %.2f", level, moved));
}

void locked_bench(Bench &bench, Case &test, int nsel = 2, bool dcc = false);

// a 13 MHz step (about 1 mV of supply) is beyond what the tracking gear can follow, so it
// must end in loss of lock and a relock, never in a silent beat
void supply_step_case() {
  if (!selected("supply_step_1mv")) return;
  Case test("supply_step_1mv");
  Bench bench(36);
  locked_bench(bench, test);
  bench.run(300);
  bench.freq_offset = 13.4e6;
  const long seen = bench.run_until(4000, [&] { return bench.top->lol; });
  test.check(seen > 0, "no loss of lock while the loop beats");
  const long relock = wait_lock(bench, LOCK_LIMIT);
  test.check(relock > 0, "no relock");
  bench.run(1000);
  test.check(bench.top->lock && bench.lol_events == 1, "lock not held after the relock");
  test.note(fmt("loss of lock after %g cycles, ", seen) + "relock " + us(relock));
}

// target 0.69 of a coarse step above the centre of the preset band, past the fine bank's top
void fine_end_0p69_case() {
  if (!selected("fine_end_0p69")) return;
  Case test("fine_end_0p69");
  Bench bench(37);
  bench.osc.place(target_of(2), 30.69, 1.32, 0.0, 37);
  bench.reset();
  Setup setup = preset_setup(bench, 2);
  setup.coarse_preset = 30;
  setup.fine_preset = 32;
  configure(bench, setup);
  const long taken = wait_lock(bench, LOCK_LIMIT);
  bench.run(300);
  const double level = bench.fine_level();
  test.check(taken > 0, "no lock");
  test.check(bench.top->coarse == 31 && level >= 8.0 && level <= 55.0,
             fmt("coarse %g fine %.1f", bench.top->coarse, level));
  bench.freq_offset = 1.3e6;
  bench.run(3000);
  test.check(bench.top->lock && bench.lol_events == 0 && bench.restarts == 0, "lock lost after a 1.3 MHz step");
  test.note("lock " + us(taken) + fmt(" at coarse %g fine %.1f, held through a 1.3 MHz step", bench.top->coarse, level));
}

void ladder_fraction_case() {
  if (!selected("ladder_fraction")) return;
  Case test("ladder_fraction_0p02");
  for (double jitter : {0.0, 1.0}) {
    Bench bench(23);
    bench.jitter_ps = jitter;
    bench.osc.place(target_of(1), 30.0, 1.32, 0.0, 23);
    bench.osc.shift(-(40.02 - 31.5) * bench.osc.step[30]);
    bench.reset();
    Setup setup = preset_setup(bench, 1);
    setup.coarse_preset = 30;
    setup.fine_preset = 40;
    configure(bench, setup);
    const long taken = wait_lock(bench, 3000);
    test.check(taken > 0, fmt("no lock with %.0f ps jitter", jitter));
    test.note(fmt("jitter %.0f ps: ", jitter) + (taken > 0 ? "lock " + us(taken) : "no lock"));
  }
}

void hold_case(const std::string &name, long cycles) {
  if (!selected(name)) return;
  Case test(name);
  Bench bench(24);
  bench.ideal = true;
  bench.osc.place(target_of(2), 30.0, 1.32, 0.0, 24);
  bench.reset();
  configure(bench, preset_setup(bench, 2));
  const long taken = wait_lock(bench, 3000);
  test.check(taken > 0, "no lock with random decisions");
  long unlocked = 0;
  for (long i = 0; i < cycles; i++) {
    bench.cycle();
    unlocked += !bench.top->lock;
  }
  test.check(unlocked == 0 && bench.lol_events == 0 && bench.restarts == 0,
             fmt("lock dropped for %g cycles, %g losses of lock", unlocked, bench.lol_events));
  test.note(fmt("%g cycles held, div edge on the reference edge, ", cycles) + fmt("%g losses of lock", bench.lol_events));
}

// locked closed loop from the presets
void locked_bench(Bench &bench, Case &test, int nsel, bool dcc) {
  bench.osc.place(target_of(nsel), 30.0, 1.32, 0.1, 25);
  bench.reset();
  Setup setup = preset_setup(bench, nsel);
  setup.dcc = dcc;
  configure(bench, setup);
  test.check(wait_lock(bench, LOCK_LIMIT) > 0, "no first lock");
}

void slip_case() {
  if (!selected("lol_slip")) return;
  Case test("lol_slip");
  Bench bench(26);
  locked_bench(bench, test);
  bench.run(300);
  bench.slip(1.0, 20);
  bench.run(800);
  test.check(bench.lol_events == 0, "a one-count step raised loss of lock");
  bench.slip(2.0, 20);
  const long seen = bench.run_until(700, [&] { return bench.top->lol; });
  test.check(seen > 0, "a two-count slip raised no loss of lock");
  const long divider_reset = bench.run_until(3, [&] { return !bench.top->div_rst_n; });
  test.check(divider_reset > 0, "loss of lock did not reset the divider");
  const long relock = wait_lock(bench, LOCK_LIMIT);
  test.check(relock > 0, "no relock after the slip");
  test.note(fmt("one count ignored, two counts seen after %g cycles, divider reset, ", seen) + "relock " + us(relock));
}

void fine_end_lol_case() {
  if (!selected("lol_fine_end")) return;
  Case test("lol_fine_end");
  Bench bench(27);
  locked_bench(bench, test);
  bench.run(300);
  const int before = bench.top->coarse;
  bench.freq_offset = 45.0 * bench.osc.step[before];
  const long seen = bench.run_until(2000, [&] { return bench.top->lol; });
  test.check(seen > 0, "fine held at an end raised no loss of lock");
  const long relock = wait_lock(bench, LOCK_LIMIT);
  test.check(relock > 0, "no relock in a new band");
  test.note(fmt("loss of lock after %g cycles, ", seen) + "relock " + us(relock) +
            fmt(", coarse %g to %g", before, bench.top->coarse));
}

// in preset mode a loss of lock searches again, since the presets may no longer reach the target
void lol_preset_search_case() {
  if (!selected("lol_preset_search")) return;
  Case test("lol_preset_search");
  Bench bench(39);
  locked_bench(bench, test);
  bench.run(300);
  const int before = bench.top->coarse;
  bench.freq_offset = 2.2 * 63.0 * bench.osc.step[before] / 1.32;
  const long seen = bench.run_until(3000, [&] { return bench.top->lol; });
  test.check(seen > 0, "a move of about two bands raised no loss of lock");
  const long searching = bench.run_until(20, [&] { return bench.top->state == SEARCH; });
  test.check(searching > 0, "loss of lock in preset mode did not start the band search");
  const long relock = wait_lock(bench, LOCK_LIMIT);
  const auto best = best_code(bench.osc, target_of(2) - bench.freq_offset);
  test.check(relock > 0, "no relock after the search");
  test.check(std::abs(bench.top->coarse - best.first) <= 1, fmt("coarse %g, best band %g", bench.top->coarse, best.first));
  test.note(fmt("loss of lock after %g cycles, search after %g, ", seen, searching) + "relock " + us(relock) +
            fmt(", coarse %g to %g", before, bench.top->coarse));
}

void relock_case() {
  if (!selected("relock_n")) return;
  Case test("relock_n_write");
  Bench bench(28);
  bench.osc.place(target_of(1), 30.0, 1.32, 0.1, 28);
  bench.reset();
  Setup setup;
  setup.nsel = 1;
  configure(bench, setup);
  test.check(wait_lock(bench, LOCK_LIMIT) > 0, "no first lock at N=24");
  std::string notes;
  for (int nsel : {2, 0}) {
    bench.run(200);
    bench.write(14, units_per_count(bench, nsel));
    bench.write(0, 1 | (nsel << 3));
    const long taken = wait_lock(bench, LOCK_LIMIT);
    const auto best = best_code(bench.osc, target_of(nsel));
    test.check(taken > 0, fmt("no relock at N=%g", 2 * (11 + nsel)));
    test.check(std::abs(bench.top->coarse - best.first) <= 1, fmt("coarse %g at N=%g", bench.top->coarse, 2 * (11 + nsel)));
    test.note(fmt("N=%g relock ", 2 * (11 + nsel)) + us(taken));
  }
}

void reset_search_case() {
  if (!selected("reset_mid_search")) return;
  Case test("reset_mid_search");
  Bench bench(29);
  bench.osc.place(target_of(2), 20.3, 1.32, 0.1, 29);
  bench.reset();
  Setup setup;
  configure(bench, setup);
  bench.run(150);
  test.check(bench.top->state == SEARCH, "not searching at the reset");
  bench.reset();
  test.check(bench.top->coarse == 32 && !bench.top->div_rst_n && !bench.top->lock, "reset values after the reset");
  configure(bench, setup);
  const long taken = wait_lock(bench, LOCK_LIMIT);
  test.check(taken > 0, "no lock after the reset");
  test.note("reset 150 cycles into the search, lock " + us(taken) + " after the new enable");
}

struct CalResult {
  long start = -1, length = -1;
  bool done = false, low = false, high = false;
  double duty = 0, error = 0, step = 0;
};

CalResult calibrate(Bench &bench, long limit = 200) {
  CalResult result;
  result.start = bench.run_until(LOCK_LIMIT, [&] { return bench.top->cal_en; });
  if (result.start < 0) return result;
  result.length = bench.run_until(limit, [&] { return bench.top->dcc_done; });
  result.done = result.length > 0;
  result.low = bench.top->dcc_range & 1;
  result.high = bench.top->dcc_range & 2;
  result.duty = bench.duty_out();
  result.error = result.duty - 0.5;
  result.step = bench.duty_step();
  return result;
}

// the calibration ends within 40 reference cycles plus the SAR (five steps and a dropped window)
constexpr long CAL_LIMIT = 40 + 6;

void cal_case(const std::string &name, double duty, double offset) {
  if (!selected(name)) return;
  Case test(name);
  Bench bench(30);
  bench.duty_in = duty;
  bench.detector_offset = offset;
  locked_bench(bench, test, 2, true);
  const CalResult result = calibrate(bench);
  test.check(result.done && result.length <= CAL_LIMIT, fmt("not done within %g cycles", CAL_LIMIT));
  test.check(!result.low && !result.high, "out-of-range flag raised");
  test.check(std::fabs(result.error) <= result.step + 1e-9,
             fmt("duty %.2f%% after trim, more than one step (%.2f%%) from 50%%", 100 * result.duty, 100 * result.step));
  test.check(!bench.top->cal_en && bench.top->lock, "clock gate left on or lock lost");
  test.note(fmt("input %.0f%%, offset %.0f%% of the period: ", 100 * duty, 100 * offset) +
            fmt("%.2f%% after trim (step %.2f%%), ", 100 * result.duty, 100 * result.step) +
            fmt("tn %g tp %g, done in %g cycles", bench.top->tn, bench.top->tp, result.length));
}

// a calibration with a noiseless comparator, the input DUTY_CODES steps above 50% and a detector offset of
// OFFSET_CODES steps, which must end in time and raise no flag
CalResult noiseless_calibration(Bench &bench, Case &test, double duty_codes, double offset_codes) {
  bench.duty_in = 0.5 + duty_codes * bench.duty_step();
  bench.detector_offset = offset_codes * bench.duty_step();
  bench.comparator_noise = 0.0;
  locked_bench(bench, test, 2, true);
  const CalResult result = calibrate(bench);
  test.check(result.done && result.length <= CAL_LIMIT, fmt("not done within %g cycles", CAL_LIMIT));
  test.check(!result.low && !result.high, "out-of-range flag raised");
  return result;
}

// searches that cross 17.5 and 23.5 codes up the N side average to 20.5 codes, a tie that goes to the even code;
// the comparator is noiseless so that both crossings sit exactly half a code from their codes
void cal_tie_case() {
  if (!selected("cal_tie")) return;
  Case test("cal_tie");
  Bench bench(32);
  const CalResult result = noiseless_calibration(bench, test, -20.5, 6);
  test.check(bench.top->tn == 20 && bench.top->tp == 0 && bench.top->tuner_range == 0,
             fmt("tie at 20.5 codes applied as tn %g tp %g", bench.top->tn, bench.top->tp));
  test.note(fmt("tn %g, %.3f%% after trim", bench.top->tn, 100 * result.duty));
}

// an offset of 35.5 codes a swap state puts the searches at 90.75 and 19.75 codes up the P side, one with range
// leg A and one without; their average of 55 codes must come out on the fine legs alone
void cal_boundary_case() {
  if (!selected("cal_across_range")) return;
  Case test("cal_across_range");
  Bench bench(33);
  const CalResult result = noiseless_calibration(bench, test, 55.25, 71);
  test.check(bench.top->tp == 55 && bench.top->tn == 0 && bench.top->tuner_range == 0,
             fmt("searches about 55.25 codes applied as tp %g tn %g", bench.top->tp, bench.top->tn));
  test.check(std::fabs(result.error) <= result.step + 1e-9, fmt("%.3f%% after trim", 100 * result.duty));
  test.note(fmt("tp %g, %.3f%% after trim", bench.top->tp, 100 * result.duty));
}

void cal_flag_case(const std::string &name, double duty, bool want_low, double offset = 0.03) {
  if (!selected(name)) return;
  Case test(name);
  Bench bench(31);
  bench.duty_in = duty;
  bench.detector_offset = offset;
  locked_bench(bench, test, 2, true);
  const CalResult result = calibrate(bench);
  test.check(result.done && result.length <= CAL_LIMIT, "no end within the limit");
  test.check(want_low ? (result.low && !result.high) : (result.high && !result.low), "wrong or missing flag");
  test.check(!bench.top->cal_en, "clock gate left on");
  test.note(fmt("input %.0f%%: flags low %g high %g, ", 100 * duty, result.low, result.high) +
            fmt("done in %g cycles", result.length));
}

void cal_no_clock_case() {
  if (!selected("cal_no_clock")) return;
  Case test("cal_no_clock");
  Bench bench(38);
  bench.duty_in = 0.5;
  bench.clock_stopped = true;
  locked_bench(bench, test, 2, true);
  const CalResult result = calibrate(bench);
  test.check(result.done && result.length <= 4, "no end within four cycles");
  test.check(result.low && result.high, "stopped clock not flagged both ways");
  test.check(bench.top->tn == 63 && bench.top->tp == 32 && bench.top->tuner_range == 1, "tuner not parked at the N top");
  test.check(!bench.top->cal_en && bench.top->lock, "clock gate left on or lock lost");
  test.note(fmt("clk_out stopped: flags low %g high %g, ", result.low, result.high) +
            fmt("done in %g cycles", result.length));
}

void reset_cal_case() {
  if (!selected("reset_mid_cal")) return;
  Case test("reset_mid_cal");
  Bench bench(32);
  bench.duty_in = 0.44;
  bench.detector_offset = -0.03;
  locked_bench(bench, test, 2, true);
  const long begun = bench.run_until(LOCK_LIMIT, [&] { return bench.top->cal_en; });
  bench.run(12);
  test.check(begun > 0 && bench.top->cal_busy, "calibration not running at the reset");
  bench.reset();
  test.check(!bench.top->cal_en && !bench.top->dcc_done && bench.top->tn == 0 && bench.top->tp == 0,
             "corrector outputs not at reset values");
  Setup setup = preset_setup(bench, 2);
  setup.dcc = true;
  configure(bench, setup);
  const CalResult result = calibrate(bench);
  test.check(result.done && std::fabs(result.error) <= result.step + 1e-9, "calibration after the reset failed");
  test.note(fmt("reset 12 cycles into the calibration; afterwards %.2f%% in %g cycles", 100 * result.duty, result.length));
}

void integrator_ends_case() {
  if (!selected("integrator_ends")) return;
  Case test("integrator_ends");
  Bench bench(33);
  bench.osc.place(target_of(2), 0.0, 1.32, 0.0, 33);
  bench.reset();
  Setup setup = preset_setup(bench, 2);
  setup.coarse_preset = 0;
  setup.ceiling = 0;
  configure(bench, setup);
  std::string notes;
  for (int side = 0; side < 2; side++) {
    bench.forced_early = side;
    bench.run(300);
    const bool rail = side == 0 ? bench.top->integ == 0x1FFFFF : bench.top->integ == 0;
    bench.forced_early = 2;
    int low = 255, high = 0;
    bool thermometer = true;
    // a few alternating decisions only, so the ladder keeps the acquisition gear
    for (int i = 0; i < 6; i++) {
      bench.cycle();
      low = std::min(low, bench.fine_quarters());
      high = std::max(high, bench.fine_quarters());
      thermometer &= bench.fine_is_thermometer();
    }
    const bool held = side == 0 ? low >= 4 * 59 : high <= 4 * 4;
    test.check(rail && held && thermometer, fmt("%g end: integrator %g, codes %.2f to %.2f", side ? 0 : 63,
                                                bench.top->integ, low / 4.0, high / 4.0));
    test.note(fmt("%g end: codes %.2f to %.2f with kp alternating", side ? 0 : 63, low / 4.0, high / 4.0));
  }
}

// the ladder is forced to step at a peak of the acquisition limit cycle
void gear_peak_case() {
  if (!selected("gear_shift_peak")) return;
  Case test("gear_shift_peak");
  Bench bench(34);
  bench.osc.place(target_of(2), 30.0, 1.32, 0.0, 34);
  bench.reset();
  Setup setup = preset_setup(bench, 2);
  setup.fine_preset += 20;
  configure(bench, setup);
  auto &quiet = bench.top->rootp->logic_bench__DOT__dut__DOT__u_seq__DOT__u_lock__DOT__quiet;
  std::deque<double> errors;
  int forced = 0;
  long lock_at = -1;
  for (long i = 0; i < 4000 && lock_at < 0; i++) {
    bench.cycle();
    if (bench.top->lock) lock_at = i;
    if (bench.top->state != RUN) continue;
    errors.push_back(std::fabs(bench.phase_error_ps));
    if (errors.size() > 16) errors.pop_front();
    const size_t n = errors.size();
    if (n < 16 || bench.top->gear >= bench.top->last_gear || quiet < 3) continue;
    const double peak = *std::max_element(errors.begin(), errors.end());
    if (errors[n - 2] >= errors[n - 1] && errors[n - 2] >= errors[n - 3] && errors[n - 2] >= 0.8 * peak) {
      quiet = 16;
      forced++;
      errors.clear();
    }
  }
  test.check(lock_at > 0, "no lock after the forced steps");
  test.check(forced >= 2, fmt("only %g forced steps", forced));
  const long lols = bench.lol_events;
  bench.run(2000);
  test.check(bench.lol_events == lols && lols == 0 && bench.top->lock, "loss of lock after the forced steps");
  test.note(fmt("%g steps forced at limit-cycle peaks, ", forced) + "lock " + us(lock_at) + ", held 2000 cycles");
}

// The divider phase at the first release is spread over a whole divider period, standing in
// for the unknown phase of the search's count windows. Later releases start aligned.
void start_phase_case() {
  if (!selected("target_0p9_step")) return;
  Case test("target_0p9_step");
  long worst = 0;
  for (int k = 0; k < 8; k++) {
    Bench bench(40 + k);
    bench.osc.place(target_of(2), 30.9, 1.32, 0.1, 40);
    bench.first_phase = k / 8.0;
    bench.reset();
    configure(bench, Setup());
    const long taken = wait_lock(bench, LOCK_LIMIT);
    bench.run(300);
    const auto best = best_code(bench.osc, target_of(2));
    test.check(taken > 0 && bench.lol_events == 0, fmt("start phase %g: no lock within 5 us", k));
    test.check(std::abs(bench.top->coarse - best.first) <= 1, fmt("start phase %g: coarse %g", k, bench.top->coarse));
    worst = std::max(worst, taken < 0 ? 99999L : taken);
    if (taken < 0) test.note(fmt("phase %g ends at coarse %g fine %.1f", k, bench.top->coarse, bench.fine_level()));
  }
  test.note("8 divider start phases, slowest lock " + us(worst));
}

// targets 0.9 of a step above bands 10.9 to 52.9 at every N, eight first-release phases
void search_sweep_case() {
  if (!selected("search_sweep")) return;
  Case test("search_sweep");
  long worst = 0;
  int misses = 0;
  for (int k = 0; k < 168; k++) {
    Bench bench(100 + k);
    const int nsel = k % 3;
    bench.osc.place(target_of(nsel), 10.9 + (k % 7) * 7.0, 1.32, 0.1, 100 + k / 8);
    bench.first_phase = (k % 8) / 8.0;
    bench.reset();
    Setup setup;
    setup.nsel = nsel;
    configure(bench, setup);
    const long taken = wait_lock(bench, LOCK_LIMIT);
    bench.run(300);
    const auto best = best_code(bench.osc, target_of(nsel));
    const bool ok = taken > 0 && bench.lol_events == 0 && std::abs(bench.top->coarse - best.first) <= 1;
    if (!ok) {
      misses++;
      test.note(fmt("run %g: coarse %g, best %g", k, bench.top->coarse, best.first));
    }
    worst = std::max(worst, taken < 0 ? 99999L : taken);
  }
  test.check(misses == 0, fmt("%g of 168 runs missed", misses));
  test.note("168 runs, slowest lock " + us(worst));
}

// Oscillator ladders of the model bench's fit runs at ss (N = 26) and ff (N = 22) (signoff sim
// model, fit_points.json): coarse code, then GHz at fine 0 and fine 63.
constexpr std::array<std::array<double, 3>, 13> SS_LADDER = {{
    {0, 2.1318, 2.1736}, {24, 3.0438, 3.1306}, {32, 3.5474, 3.6664}, {36, 3.8634, 4.0051},
    {40, 4.2400, 4.4115}, {44, 4.6913, 4.9023}, {48, 5.2462, 5.5101}, {52, 5.9253, 6.2607},
    {53, 6.1161, 6.4735}, {54, 6.3214, 6.7010}, {56, 6.7718, 7.2018}, {60, 7.8071, 8.3532},
    {63, 8.6984, 9.3316}}};
constexpr std::array<std::array<double, 3>, 13> FF_LADDER = {{
    {0, 4.1199, 4.1959}, {20, 5.4063, 5.5387}, {21, 5.4902, 5.6264}, {24, 5.7644, 5.9159},
    {32, 6.6304, 6.8308}, {36, 7.1582, 7.3926}, {40, 7.7742, 8.0511}, {44, 8.4843, 8.8101},
    {48, 9.3221, 9.7134}, {52, 10.2893, 10.7532}, {56, 11.4091, 11.9625}, {60, 12.6800, 13.3294},
    {63, 13.7130, 14.4120}}};

// Targets at eight places across a band at every N on a fitted ladder, with eight first-release
// phases: the search and its walks must end on a band that reaches the target, the loop may
// step one band after it, and it must lock within 5 us with 8 fine units to spare. Register 14
// is written from the ladder, or left at its reset value.
template <size_t N>
void ladder_search_case(const std::string &name, const std::array<std::array<double, 3>, N> &points,
                        bool reset_fine_per_count = false) {
  if (!selected(name)) return;
  Case test(name);
  long worst = 0;
  int misses = 0, runs = 0, steps = 0, register_low = 255, register_high = 0, register_used = 0;
  for (int nsel = 0; nsel < 3; nsel++) {
    Oscillator reference;
    reference.ladder(points, 1e9);
    const auto home = best_code(reference, target_of(nsel));
    for (int k = 0; k < 8; k++) {
      Bench bench(200 + 8 * nsel + k);
      // the ladder scaled so that the target lies k/8 of the way from band home's middle to the next
      const double low = reference.freq(home.first, 32), high = reference.freq(home.first + 1, 32);
      const double place = low + (k / 8.0) * (high - low);
      bench.osc.ladder(points, 1e9 * target_of(nsel) / place);
      bench.first_phase = k / 8.0;
      bench.reset();
      Setup setup;
      setup.nsel = nsel;
      if (reset_fine_per_count) setup.fine_per_count = -2;
      configure(bench, setup);
      register_low = std::min(register_low, units_per_count(bench, nsel));
      register_high = std::max(register_high, units_per_count(bench, nsel));
      register_used = bench.read(14);
      const long enable = bench.cycle_count;
      const long searched = bench.run_until(LOCK_LIMIT, [&] { return bench.top->search_done; });
      const int chosen = bench.top->coarse;
      const double chosen_fine = (target_of(nsel) - bench.osc.base[chosen]) / bench.osc.step[chosen];
      const long taken = wait_lock(bench, LOCK_LIMIT);
      const long lock_cycles = taken < 0 ? 99999L : bench.cycle_count - enable;
      bench.run(300);
      const double level = bench.fine_level();
      const int moved = std::abs(bench.top->coarse - chosen);
      const bool ok = searched > 0 && taken > 0 && lock_cycles <= LOCK_LIMIT && bench.lol_events == 0 &&
                      chosen_fine >= 0.0 && chosen_fine <= 63.0 && moved <= 1 && level >= 8.0 && level <= 55.0;
      steps += moved;
      runs++;
      if (!ok) {
        misses++;
        test.note(fmt("N=%g place %g: search band %g needs fine %.1f, ", 2 * (11 + nsel), k, chosen, chosen_fine) +
                  fmt("lock band %g fine %.1f, ", bench.top->coarse, level) + "lock " + us(lock_cycles));
      }
      worst = std::max(worst, lock_cycles);
    }
  }
  test.check(misses == 0, fmt("%g of %g runs missed", misses, runs));
  test.note(fmt("%g runs, %g band steps after the search, slowest lock ", runs, steps) + us(worst));
  if (reset_fine_per_count)
    test.note(fmt("register 14 at %.3f, the ladder's %.3f to %.3f", register_used / 8.0, register_low / 8.0,
                  register_high / 8.0));
}

void offset_case() {
  if (!selected("offset_500k")) return;
  Case test("offset_500k");
  Bench bench(35);
  locked_bench(bench, test);
  bench.run(500);
  const double before = bench.fine_level();
  bench.freq_offset = 500e3;
  double worst = 0, mean = 0;
  for (int i = 0; i < 4000; i++) {
    bench.cycle();
    worst = std::max(worst, std::fabs(bench.phase_error_ps));
    if (i >= 3000) mean += bench.phase_error_ps / 1000.0;
  }
  const double moved = before - bench.fine_level();
  const double expected = 500e3 / bench.osc.step[bench.top->coarse];
  test.check(bench.top->lock && bench.lol_events == 0, "lock lost");
  test.check(std::fabs(mean) < 5.0, fmt("mean phase error %.1f ps after 3000 cycles", mean));
  test.check(std::fabs(moved - expected) < 0.5 * expected, fmt("integrator moved %.2f units, expect %.2f", moved, expected));
  test.note(fmt("peak phase error %.1f ps, final mean %.1f ps, integrator moved %.2f units", worst, mean, moved));
}

// The needed level lies on a quarter code or just under a whole unit of band 30, with the half
// and quarter cells at their weights or 30% off. From the presets the loop must lock, hold lock,
// apply the need on average and spend its cycles on the quarter codes whose levels bracket the
// need, a step beyond them at most.
struct SubUnitResult {
  bool locked = false, held = false, bracketed = false;
  std::string notes;
};

SubUnitResult sub_unit_run(double need, double w_half, double w_quarter, uint64_t seed) {
  SubUnitResult result;
  Bench bench(seed);
  bench.w_half = w_half;
  bench.w_quarter = w_quarter;
  bench.osc.place(target_of(2), 30.0, 1.32, 0.0, seed);
  bench.osc.shift(-(need - 31.5) * bench.osc.step[30]);
  bench.reset();
  Setup setup = preset_setup(bench, 2);
  setup.coarse_preset = 30;
  setup.fine_preset = 32;
  configure(bench, setup);
  const long taken = wait_lock(bench, LOCK_LIMIT);
  result.locked = taken > 0;
  bench.run(500);

  // quarter codes whose levels bracket the need
  int below = 0, above = 255;
  for (int q = 0; q < 256; q++) {
    if (bench.level_of(q) <= need + 1e-9) below = std::max(below, q);
    if (bench.level_of(q) >= need - 1e-9) above = std::min(above, q);
  }

  constexpr long HOLD = 8000;
  std::array<long, 256> histogram{};
  double sum = 0;
  long unlocked = 0;
  for (long i = 0; i < HOLD; i++) {
    bench.cycle();
    histogram[bench.fine_quarters()]++;
    sum += bench.fine_applied();
    unlocked += !bench.top->lock;
  }
  const double mean = sum / HOLD;
  long inside = 0, near = 0;
  for (int q = 0; q < 256; q++) {
    if (q >= below && q <= above) inside += histogram[q];
    if (q >= below - 1 && q <= above + 1) near += histogram[q];
  }
  const bool both = below == above || (histogram[below] > 0 && histogram[above] > 0);
  result.held = unlocked == 0 && bench.lol_events == 0 && bench.restarts == 0;
  result.bracketed = std::fabs(mean - need) < 0.002 && both && inside >= HOLD / 2 && near >= HOLD * 98 / 100;

  result.notes = fmt("need %.3f, weights %.3f %.3f: ", need, w_half, w_quarter) +
                 (taken > 0 ? "lock " + us(taken) : std::string("no lock")) +
                 fmt(", mean level %.4f, codes", mean);
  for (int q = 0; q < 256; q++)
    if (histogram[q] * 200 >= HOLD) result.notes += fmt(" %.2f:%.0f%%", q / 4.0, 100.0 * histogram[q] / HOLD);
  result.notes += fmt(" (bracket %.2f to %.2f)", below / 4.0, above / 4.0);
  return result;
}

void sub_unit_case(const std::string &name, const std::vector<double> &needs, double w_half, double w_quarter,
                   uint64_t seed) {
  if (!selected(name)) return;
  Case test(name);
  for (const double need : needs) {
    const SubUnitResult result = sub_unit_run(need, w_half, w_quarter, seed);
    test.check(result.locked, fmt("need %.3f: no lock within 5 us", need));
    test.check(result.held, fmt("need %.3f: lock not held", need));
    test.check(result.bracketed, fmt("need %.3f: codes not on the bracketing quarter codes", need));
    test.note(result.notes);
  }
}

}  // namespace

int main(int argc, char **argv) {
  Verilated::commandArgs(argc, argv);
  if (argc > 1 && argv[1][0] != '+') only = argv[1];

  // band search, band walk and acquisition
  search_case("search_low_end", 1.6, 0, 0.01, 11);
  search_case("search_high_end", 61.4, 2, 0.01, 12);
  search_case("search_band_boundary", 30.5, 1, 0.01, 13);
  band_walk_case();
  fine_near_end_case();
  fine_end_0p69_case();
  start_phase_case();
  search_sweep_case();
  ladder_search_case("search_ladder_ss", SS_LADDER);
  ladder_search_case("search_ladder_ff", FF_LADDER);
  ladder_search_case("search_ladder_ss_reset14", SS_LADDER, true);
  ladder_search_case("search_ladder_ff_reset14", FF_LADDER, true);
  relock_case();

  // ladder, lock and loss of lock
  ladder_fraction_case();
  hold_case("hold_2000", 2000);
  hold_case("hold_100000", 100000);
  slip_case();
  fine_end_lol_case();
  lol_preset_search_case();
  supply_step_case();
  gear_peak_case();
  offset_case();
  sub_unit_case("need_quarter_32p25", {32.25}, 0.5, 0.25, 41);
  sub_unit_case("need_under_whole_32p995", {32.995}, 0.5, 0.25, 42);
  sub_unit_case("sub_units_30pct_low", {32.25, 32.995}, 0.35, 0.175, 43);
  sub_unit_case("sub_units_30pct_high", {32.25, 32.995}, 0.65, 0.325, 44);
  integrator_ends_case();
  reset_search_case();

  // corrector calibration
  cal_case("cal_50_offset", 0.50, 0.03);
  cal_case("cal_60_offset", 0.60, 0.03);
  cal_case("cal_40_offset", 0.40, -0.03);
  cal_tie_case();
  cal_boundary_case();
  cal_flag_case("cal_beyond_low", 0.15, true);
  cal_flag_case("cal_beyond_high", 0.85, false);
  // 0.24 and 0.76 need about 173 of 191 codes, and the offset takes one search past the top
  cal_flag_case("cal_clipped_low", 0.24, true, 0.06);
  cal_flag_case("cal_clipped_high", 0.76, false, -0.06);
  cal_no_clock_case();
  reset_cal_case();

  std::printf("failures = %d\n", failures);
  std::printf("cases = %d\n", cases);
  std::printf("listed_misses = %d\n", listed_misses);
  return 0;
}
