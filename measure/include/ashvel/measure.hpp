#pragma once

#include <cstddef>
#include <iosfwd>
#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

namespace ashvel {

// Bad or insufficient input. The message names the file and the line.
class InputError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// Parses a whole field as a finite number.
bool parse_number(const std::string& text, double& value);

// Whitespace-separated fields of one line.
std::vector<std::string> split_fields(const std::string& text);

// Rows of whitespace-separated numbers, blank lines skipped. Each row has at least `columns` numbers,
// or exactly that many when `exact`; a bad line throws with the file and line.
std::vector<std::vector<double>> parse_rows(std::istream& input, const std::string& path, std::size_t columns,
                                            bool exact = false);

// WAVEFORMS

struct Trace {
    std::string path;
    std::string column;
    std::vector<double> time;
    std::vector<double> value;
    std::vector<int> line;  // source line of each sample
};

struct Waveform {
    std::string path;
    std::vector<std::string> names;            // names[0] is the scale
    std::vector<std::vector<double>> columns;  // columns[0] is the time
    std::vector<int> line;
    int header_line = 1;

    Trace trace(const std::string& column) const;
};

Waveform read_waveform(const std::string& path);
Waveform parse_waveform(std::istream& input, const std::string& path);

// EDGES

enum class Slope { rising, falling };

struct EdgeList {
    std::vector<double> time;  // seconds
    std::string origin;        // where the edges came from, for messages
};

EdgeList find_edges(const Trace& trace, double threshold, Slope slope);

// Throws unless edges holds at least count entries.
void require_edges(const EdgeList& edges, std::size_t count, const std::string& purpose);

// DETECTOR WINDOW

// The detector's reference edges from `from` on. The detector is held in reset until the pump is
// enabled, so an edge before then (a start-up pulse of the reference path) is none of the loop's.
// Inside the window the edges must come one a reference period: a gap of 1.5 median periods or more
// is a missing edge, and one of half a period or less an extra edge, and either throws.
EdgeList window_edges(const EdgeList& reference, double from);

// PERIOD, FREQUENCY AND DUTY

std::vector<double> periods(const EdgeList& rising, std::size_t skip);
double mean_frequency(const EdgeList& rising, std::size_t skip);
double duty_cycle_pct(const EdgeList& rising, const EdgeList& falling, std::size_t skip);

// CYCLE COUNTS AND PHASE ERROR

// Output rising edges in each reference cycle, counted over [ref_k, ref_k+1) moved back by up to one
// output period so that its ends fall midway between output edges.
std::vector<int> counts_per_cycle(const EdgeList& reference, const EdgeList& output);

// Nearest divider edge minus each reference edge, in ps. Positive means the divider is late.
std::vector<double> phase_errors_ps(const EdgeList& reference, const EdgeList& divider);

// LOCK DECISION

struct LockOptions {
    int n = 24;
    std::size_t cycles = 16;
    double window_ps = 5.0;
    std::size_t settle_cycles = 32;  // settled when the means of its two halves agree
    double settle_ps = 0.5;
};

struct LockResult {
    bool locked = false;
    bool counts_ok = false;
    bool phase_ok = false;
    bool settled = false;
    double mean_ps = 0.0;
    double span_ps = 0.0;
    double deviation_ps = 0.0;  // largest distance from the mean
    double first_half_ps = 0.0;
    double second_half_ps = 0.0;
    std::vector<int> last_counts;
    std::vector<double> window_errors_ps;
};

// Phase window and settling rule on the detector inputs alone, for runs with no output clock.
// reference_in sets the cycles; reference and divider are the detector inputs. counts_ok stays false.
LockResult decide_settling(const EdgeList& reference_in, const EdgeList& reference, const EdgeList& divider,
                           const LockOptions& options);

// The same, with every one of the last cycles holding exactly n output edges.
LockResult decide_lock(const EdgeList& reference_in, const EdgeList& output,
                       const EdgeList& reference, const EdgeList& divider,
                       const LockOptions& options);

// PHASE STEP FROM LOCK

// Edges of one run that starts in lock
struct LoopRun {
    EdgeList reference_in;
    EdgeList output;
    EdgeList reference;  // detector inputs
    EdgeList divider;
};

struct StepResult {
    bool counts_ok = false;   // every whole reference cycle of both runs holds exactly n output edges
    bool corrected = false;   // the step moves back without passing its mirror, by at least half of the model's share
    std::size_t cycles = 0;   // detector edges compared
    double first_deviation_ps = 0.0;
    double last_deviation_ps = 0.0;
    double first_shrink = 0.0;  // share of the applied step removed by the first detector edge
    double removed = 0.0;       // share of the first deviation removed by the last detector edge
    int count_least = 0;
    int count_most = 0;
};

// The step is the difference of the detector errors of two runs from the same settled state, one
// with the phase step and one without it (or with the opposite step), edge by edge, so that a slow
// drift common to both cancels. applied_ps is the difference of the two starts. Injection acts before
// the retimer passes the first divider edge, so the first-cycle shrink is read against applied_ps.
// With model_removed, the share that the phase model removes from the same start and step, a correction
// must remove at least half of it; without it, any share between 0 and 2 counts.
StepResult decide_step(const LoopRun& stepped, const LoopRun& against, int n, double applied_ps,
                       std::optional<double> model_removed = std::nullopt);

// Share of the first deviation of two runs' detector errors removed by their last common edge
struct Deviation {
    std::size_t cycles = 0;
    double first_ps = 0.0;
    double last_ps = 0.0;
    double removed = 0.0;
};

Deviation step_deviation(const EdgeList& step_reference, const EdgeList& step_divider,
                         const EdgeList& base_reference, const EdgeList& base_divider);

// MODEL AGAINST TRANSISTORS

// Largest gap between the transistors' and the model's step responses (step run less the run it is
// judged against, at each detector edge), over the edges that all four trajectories have
struct Agreement {
    std::size_t cycles = 0;
    std::size_t worst_cycle = 0;
    double largest_ps = 0.0;
    double share = 0.0;  // of the applied step
};

Agreement step_agreement(const std::vector<double>& transistor_step, const std::vector<double>& transistor_base,
                         const std::vector<double>& model_step, const std::vector<double>& model_base,
                         double applied_ps);

// SETTLING OF THE INJECTION MODE

// Mean of a trace over each reference cycle [ref_k, ref_k+1), by the trapezoid rule
std::vector<double> cycle_means(const Trace& trace, const EdgeList& reference_in);

// Least-squares slope of values against their index
double slope_per_cycle(const std::vector<double>& values);

// e_k = e_final + a r^k and v_k = v_final + b r^k with one r, taken from the signal that carries the slow
// mode cleanly. Fitted from cycle `from` on.
enum class ModeSignal { errors, vctrl };

struct SlowModeFit {
    double final_error_ps = 0.0;
    double final_vctrl = 0.0;
    double ratio = 0.0;       // per reference cycle
    double tau_cycles = 0.0;
    std::size_t cycles = 0;
};

SlowModeFit fit_slow_mode(const std::vector<double>& errors_ps, const std::vector<double>& vctrl, std::size_t from,
                          ModeSignal signal);

// Fixed point of e_k+1 = a11 e_k + a12 v_k + b1, v_k+1 = a21 e_k + a22 v_k + b2, fitted by least squares
// from cycle `from` on. Near lock the loop's slow dynamics are these two states, so the fixed point is
// where a run would settle and its larger eigenvalue gives the slowest mode.
struct FixedPoint {
    double error_ps = 0.0;
    double vctrl = 0.0;
    double slowest = 0.0;  // larger eigenvalue modulus a cycle
    double tau_cycles = 0.0;
    std::size_t cycles = 0;
};

FixedPoint fit_fixed_point(const std::vector<double>& errors_ps, const std::vector<double>& vctrl, std::size_t from);

// Settled: the halves rule, the phase window and vctrl moving by less than rate_v a cycle over the
// settling cycles; in injection mode (with the fallback run's error) also the error within error_ps of it.
struct InjectionSettling {
    LockResult halves;
    double error_gap_ps = 0.0;
    double vctrl_rate = 0.0;  // volts per reference cycle
    bool settled = false;
};

InjectionSettling decide_injection_settled(const EdgeList& reference_in, const EdgeList& reference,
                                           const EdgeList& divider, const std::vector<double>& vctrl_means,
                                           const LockOptions& options, std::optional<double> fallback_ps,
                                           double error_ps, double rate_v);

// INJECTION STRENGTH

// Geometric fit e_k = e_ss + a (1 - beta)^k to the detector errors of an injection-locked run with
// the pump held, from its first reference edge.
struct InjectionFit {
    double beta = 0.0;
    double steady_ps = 0.0;
    std::size_t cycles = 0;
};

InjectionFit fit_injection(const std::vector<double>& errors_ps);

// INJECTION ACTING

struct ActingResult {
    double shrink_injection = 0.0;
    double shrink_pump = 0.0;
    bool acting = false;
};

double first_cycle_shrink(const EdgeList& reference, const EdgeList& divider);

ActingResult injection_acting(const EdgeList& injection_reference, const EdgeList& injection_divider,
                              const EdgeList& pump_reference, const EdgeList& pump_divider,
                              double margin = 0.3);

// REFERENCE SPUR

struct SpurResult {
    bool settled = false;
    double drift_first = 0.0;   // seconds per reference cycle
    double drift_second = 0.0;
    double output_period = 0.0;
    double amplitude = 0.0;     // seconds, fref component of the deviation
    double spur_dbc = 0.0;      // valid only when settled
};

SpurResult measure_spur(const EdgeList& reference_in, const EdgeList& output,
                        double fref, std::size_t window_periods = 32);

// RING LAW OF THE PHASE MODEL

struct LawPoint {
    double vctrl = 0.0;
    double ghz = 0.0;
};

// The shape of the ring with its loads, scaled by the mean ratio of the core's own runs to it, with the
// core's points standing in place of the shape's within `near` volts of them. Strictly rising in both.
struct RingLaw {
    std::vector<LawPoint> points;
    double scale = 1.0;
    double lock_vctrl = 0.0;  // where the law meets the target
};

RingLaw ring_law(const std::vector<LawPoint>& shape, const std::vector<LawPoint>& core, double target_ghz,
                 double near = 0.015);

// Straight-line interpolation of a law that rises with vctrl; throws outside its span.
double law_ghz(const std::vector<LawPoint>& law, double vctrl);

// TWO-BAND COVER

struct Band {
    std::string name;
    std::vector<double> vctrl;
    std::vector<double> frequency_ghz;
};

std::vector<Band> read_tuning_table(const std::string& path);
std::vector<Band> parse_tuning_table(std::istream& input, const std::string& path);

struct TwoBandCover {
    double low_ghz = 0.0;
    double high_ghz = 0.0;
    bool high_reached = false;  // the high end is covered by two bands
    bool low_reached = false;   // the low end is covered by two bands
};

TwoBandCover two_band_cover(const std::vector<Band>& bands, double low_ghz, double high_ghz);

// TUNING TABLE CHANGE

struct TableShift {
    std::size_t rows = 0;
    double largest_pct = 0.0;  // signed, the row of largest magnitude
    std::string band;
    double vctrl = 0.0;
    double mean_pct = 0.0;
};

// Frequency change from before to after at every band and vctrl point. Both tables must hold the same points.
TableShift table_shift(const std::vector<Band>& before, const std::vector<Band>& after);

// RING SETTLING

struct CrossingRun {
    std::string band;
    double vctrl = 0.0;
    std::vector<double> time;  // rising crossings in order, the first is crossing 1
};

std::vector<CrossingRun> read_crossings(const std::string& path);
std::vector<CrossingRun> parse_crossings(std::istream& input, const std::string& path);

// Frequency from crossing start to crossing end, relative to the one from reference_start to reference_end,
// less one.
double window_error(const CrossingRun& run, std::size_t start, std::size_t end, std::size_t reference_start,
                    std::size_t reference_end);

struct WorstWindow {
    double error = 0.0;  // signed, the run of largest magnitude
    std::size_t run = 0;
};

WorstWindow worst_window_error(const std::vector<CrossingRun>& runs, std::size_t start, std::size_t end,
                               std::size_t reference_start, std::size_t reference_end);

}  // namespace ashvel
