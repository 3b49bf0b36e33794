// Harness of the trainer (logic/run.py): the Verilator model of `seq` (with its `alu`) closed around
// a plant given as tables. It reads the plant file named by its first argument and prints its results
// as "name = value" lines on stdout. With a second argument it also writes the training's trace to
// that file: a header line, then one line at the start and one at every clock after which a traced
// value changed, "cycle phase zq_swap zq_code pu_code pd_code trim_r trim_f lane trim_r_lane
// trim_f_lane loaded" (cycle counted from the start edge as cycles_total counts it; trims as signed
// values; trim_r and trim_f lane 0's, trim_r_lane and trim_f_lane those of lane `lane`, the seq's lane
// output; loaded the channels whose five enable words differ from their values at the start edge).
//
// Plant file: whitespace-separated, a key followed by its values:
//   ref_ohm R   vddq V   cmp_offset_mv MV
//   pu_rep_ohm R0 .. R127    pd_rep_ohm R0 .. R127     (replica resistance at each 7-bit code)
//   r_offset_mv O0 .. O62    f_offset_mv O0 .. O62      (slicer offset at trim t = -31..31, index t + 31)
//   drive_sel B  odt_sel B  tap_pre N  tap_post N       (the settings the ALU step reads)
//   slicer_noise_mv S  noise_seed N                      (the slicers' input noise, rms, and its seed;
//                                                        optional: 0 and 1 when a file has none)
//   max_cycles N                                        (the run fails past this many clocks)
//   lanes N                                             (optional: the seq's LANES the file was written
//                                                        for; a file for another build is refused)
//
// The plant, evaluated from the seq's outputs before each rising clock edge, the ZQ level read through its
// pins as spice/zq.sp has them (zq_code on the pad replica's pull-up and the node's pull-down, pu_code on
// the node copy's pull-up):
//   zq_sel = 0: v = pad = VDDQ * ref / (R_pu[zq_code] + ref)
//   zq_sel = 1: v = node = VDDQ * R_pd[zq_code] / (R_pu[pu_code] + R_pd[zq_code])
//   the comparator, q = inp > inn + offset: zq_swap = 0, inp = v and inn = VDDQ/2: zq_hi = v > VDDQ/2 + offset;
//   zq_swap = 1 (its inputs exchanged), zq_hi = VDDQ/2 > v + offset
//   q_r = r_offset_mv[t_r + 31] + n_r < 0, q_f = f_offset_mv[t_f + 31] + n_f < 0, t from the signed-magnitude
//   trims, n_r and n_f Gaussian samples of rms slicer_noise_mv, drawn anew at each clock for each slicer
//   of each lane (a 64-bit Mersenne twister seeded with noise_seed, Box-Muller: the same samples on every
//   run of a plant file); slicer_noise_mv 0 gives the noiseless decisions.
// Built with -DLANES=N (seq built with LANES = N, the byte's 8), lane l's decisions q_r[l], q_f[l] come
// from its own trims trim_r[6l+5:6l], trim_f[6l+5:6l] on the same two tables (every lane's slicers as the
// plant's); the trims printed and traced are lane 0's.
// It exits 2 on a plant file it cannot read, and 3 when the seq does not finish within max_cycles.
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <memory>
#include <random>
#include <string>
#include <vector>

#include "Vseq.h"
#include "verilated.h"

#ifndef LANES
#define LANES 1
#endif
// Built with -DNCH=N (seq built with NCH = N, the byte's 9: 8 DQ and DQS), the enables are N 18-bit words
// (a wide vector); the harness prints channel 0's.
#ifndef NCH
#define NCH 1
#endif
#if NCH > 1
#define CH0(x) (unsigned((x)[0]) & 0x3ffffu)
#else
#define CH0(x) unsigned(x)
#endif

static std::map<std::string, std::vector<double>> read_plant(const char* path) {
  static const std::map<std::string, size_t> sizes = {
      {"ref_ohm", 1},       {"vddq", 1},          {"cmp_offset_mv", 1}, {"pu_rep_ohm", 128},
      {"pd_rep_ohm", 128},  {"r_offset_mv", 63},  {"f_offset_mv", 63},  {"drive_sel", 1},
      {"odt_sel", 1},       {"tap_pre", 1},       {"tap_post", 1},      {"max_cycles", 1},
      {"slicer_noise_mv", 1}, {"noise_seed", 1}, {"lanes", 1}};
  std::ifstream in(path);
  if (!in) {
    std::fprintf(stderr, "train_harness: cannot open %s\n", path);
    std::exit(2);
  }
  std::map<std::string, std::vector<double>> plant;
  std::string key;
  while (in >> key) {
    auto it = sizes.find(key);
    if (it == sizes.end() || plant.count(key)) {
      std::fprintf(stderr, "train_harness: unknown or repeated key '%s'\n", key.c_str());
      std::exit(2);
    }
    std::vector<double> v(it->second);
    for (auto& x : v) {
      if (!(in >> x) || !std::isfinite(x)) {
        std::fprintf(stderr, "train_harness: key '%s' needs %zu finite numbers\n", key.c_str(), it->second);
        std::exit(2);
      }
    }
    plant[key] = v;
  }
  if (!plant.count("slicer_noise_mv")) plant["slicer_noise_mv"] = {0.0};
  if (!plant.count("noise_seed")) plant["noise_seed"] = {1.0};
  if (!plant.count("lanes")) plant["lanes"] = {double(LANES)};
  for (const auto& kv : sizes) {
    if (!plant.count(kv.first)) {
      std::fprintf(stderr, "train_harness: key '%s' is missing\n", kv.first.c_str());
      std::exit(2);
    }
  }
  return plant;
}

static int trim_value(unsigned code) { return (code & 0x20) ? -int(code & 0x1f) : int(code & 0x1f); }
static int lane0(unsigned long long trims) { return trim_value(unsigned(trims) & 63); }
static int lane_of(unsigned long long trims, unsigned l) { return trim_value(unsigned(trims >> (6 * l)) & 63); }

// Bit k of an output port (a plain integer up to 64 bits, a VlWide above).
template <class T> static unsigned bit_of(const T& x, int k) { return unsigned((x >> k) & 1u); }
template <std::size_t N> static unsigned bit_of(const VlWide<N>& x, int k) { return (x[k / 32] >> (k % 32)) & 1u; }

int main(int argc, char** argv) {
  if (argc != 2 && argc != 3) {
    std::fprintf(stderr, "usage: train_harness PLANT_FILE [TRACE_FILE]\n");
    return 2;
  }
  FILE* trace = nullptr;
  if (argc == 3) {
    trace = std::fopen(argv[2], "w");
    if (!trace) {
      std::fprintf(stderr, "train_harness: cannot write %s\n", argv[2]);
      return 2;
    }
    std::fprintf(trace, "# cycle phase zq_swap zq_code pu_code pd_code trim_r trim_f lane trim_r_lane "
                        "trim_f_lane loaded\n");
  }
  auto plant = read_plant(argv[1]);
  const double ref = plant["ref_ohm"][0], vddq = plant["vddq"][0];
  const double half = vddq / 2, offset = plant["cmp_offset_mv"][0] * 1e-3;
  const auto& pu = plant["pu_rep_ohm"];
  const auto& pd = plant["pd_rep_ohm"];
  const auto& ro = plant["r_offset_mv"];
  const auto& fo = plant["f_offset_mv"];
  const long max_cycles = long(plant["max_cycles"][0]);
  if (long(plant["lanes"][0]) != LANES) {
    std::fprintf(stderr, "train_harness: the plant file is for a seq of %ld lanes, this build has %d\n",
                 long(plant["lanes"][0]), LANES);
    return 2;
  }
  const double noise_mv = plant["slicer_noise_mv"][0];
  if (noise_mv < 0) {
    std::fprintf(stderr, "train_harness: slicer_noise_mv must not be negative\n");
    return 2;
  }
  std::mt19937_64 rng(static_cast<unsigned long long>(plant["noise_seed"][0]));
  // one standard normal sample (Box-Muller on two uniform samples in (0, 1])
  auto gauss = [&]() {
    const double k = 1.0 / 18446744073709551616.0;  // 2^-64
    double u1 = (double(rng()) + 1.0) * k, u2 = double(rng()) * k;
    return std::sqrt(-2.0 * std::log(u1)) * std::cos(6.283185307179586 * u2);
  };
  double n_r[LANES] = {0}, n_f[LANES] = {0};  // this clock's noise samples, mV

  auto ctx = std::make_unique<VerilatedContext>();
  auto top = std::make_unique<Vseq>(ctx.get());
  top->drive_sel = plant["drive_sel"][0] != 0;
  top->odt_sel = plant["odt_sel"][0] != 0;
  top->tap_pre = unsigned(plant["tap_pre"][0]) & 7;
  top->tap_post = unsigned(plant["tap_post"][0]) & 7;
  top->start = 0;
  // No read training (rtl/seq.sv rd_en = 0): the lane benches that use this trainer take the DQS delay
  // and Vref codes that the model chooses (model/choose.py) and train ZQ, the ALU step and the trims
  // only; this plant has no PRBS checker to answer a read training's steps.
  top->rd_en = 0;
  top->zq_hi = 0;
  top->q_r = 0;
  top->q_f = 0;
  top->clk = 0;
  top->rst_n = 0;
  top->eval();

  auto plant_eval = [&]() {
    double v;
    if (top->zq_sel == 0) {
      double r = pu[top->zq_code];
      v = vddq * ref / (r + ref);
    } else {
      double rpu = pu[top->pu_code], rpd = pd[top->zq_code];
      v = vddq * rpd / (rpu + rpd);
    }
    top->zq_hi = top->zq_swap ? (half > v + offset) : (v > half + offset);
    const unsigned long long tr = top->trim_r, tf = top->trim_f;
    unsigned qr = 0, qf = 0;
    for (int l = 0; l < LANES; l++) {
      qr |= unsigned(ro[trim_value(unsigned(tr >> (6 * l)) & 63) + 31] + n_r[l] < 0) << l;
      qf |= unsigned(fo[trim_value(unsigned(tf >> (6 * l)) & 63) + 31] + n_f[l] < 0) << l;
    }
    top->q_r = qr;
    top->q_f = qf;
  };
  long cycles = 0;
  long per_phase[8] = {0};
  bool tracing = false;
  std::vector<long> last;
  // the channels' five enable words, bit for bit, and their values at the start edge
  auto enables = [&]() {
    std::vector<unsigned> v;
    for (int k = 0; k < 18 * NCH; k++)
      v.push_back(bit_of(top->pu_en, k) | bit_of(top->pd_en, k) << 1 | bit_of(top->sel_pre, k) << 2 |
                  bit_of(top->sel_post, k) << 3 | bit_of(top->odt_en, k) << 4);
    return v;
  };
  std::vector<unsigned> en_start;
  auto loaded = [&]() {
    std::vector<unsigned> en = enables();
    long n = 0;
    for (int c = 0; c < NCH; c++) {
      bool diff = false;
      for (int k = 18 * c; k < 18 * c + 18; k++) diff |= en[k] != en_start[k];
      n += diff;
    }
    return n;
  };
  auto trace_line = [&]() {
    const unsigned ln = unsigned(top->lane);
    std::vector<long> now = {long(top->phase), long(top->zq_swap), long(top->zq_code), long(top->pu_code),
                             long(top->pd_code), long(lane0(top->trim_r)), long(lane0(top->trim_f)), long(ln),
                             long(lane_of(top->trim_r, ln)), long(lane_of(top->trim_f, ln)), loaded()};
    if (now == last) return;
    last = now;
    std::fprintf(trace, "%ld", cycles);
    for (long x : now) std::fprintf(trace, " %ld", x);
    std::fprintf(trace, "\n");
  };
  auto tick = [&]() {
    if (noise_mv > 0) {
      for (int l = 0; l < LANES; l++) {
        n_r[l] = noise_mv * gauss();
        n_f[l] = noise_mv * gauss();
      }
    }
    plant_eval();
    top->clk = 0;
    top->eval();
    plant_eval();
    per_phase[top->phase & 7]++;
    top->clk = 1;
    top->eval();
    cycles++;
    if (tracing) trace_line();
  };

  for (int i = 0; i < 4; i++) tick();
  top->rst_n = 1;
  for (int i = 0; i < 2; i++) tick();
  for (auto& n : per_phase) n = 0;
  cycles = 0;
  if (trace) {
    en_start = enables();
    tracing = true;
    trace_line();  // the state before the start edge, at cycle 0
  }
  top->start = 1;
  tick();  // the start edge is seen on this clock
  top->start = 0;
  bool seen_busy = false;
  while (cycles < max_cycles) {
    tick();
    if (top->busy) seen_busy = true;
    if (seen_busy && !top->busy) break;
  }
  bool finished = seen_busy && !top->busy;
  std::printf("finished = %d\n", finished ? 1 : 0);
  std::printf("pu_code = %u\npd_code = %u\n", unsigned(top->pu_code), unsigned(top->pd_code));
  std::printf("trim_r = %d\ntrim_f = %d\n", lane0(top->trim_r), lane0(top->trim_f));
  std::printf("done = %u\nerror = %u\n", unsigned(top->done), unsigned(top->error));
  std::printf("cycles_zq_pu = %ld\ncycles_zq_pd = %ld\ncycles_alu = %ld\n", per_phase[1], per_phase[2],
              per_phase[3]);
  std::printf("cycles_trim = %ld\ncycles_total = %ld\n", per_phase[4] + per_phase[5], cycles);
  std::printf("pu_en = %u\npd_en = %u\nsel_pre = %u\nsel_post = %u\nodt_en = %u\n", CH0(top->pu_en),
              CH0(top->pd_en), CH0(top->sel_pre), CH0(top->sel_post), CH0(top->odt_en));
  top->final();
  if (trace && std::fclose(trace) != 0) {
    std::fprintf(stderr, "train_harness: cannot write the trace\n");
    return 2;
  }
  return finished ? 0 : 3;
}
