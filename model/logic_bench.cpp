// Logic bench cases around the loop model
#include "logic_bench.hpp"

#include <cmath>
#include <cstdio>
#include <functional>
#include <optional>
#include <vector>

#include "runs.hpp"

namespace sawquell {

namespace {

struct Status {
    bool locked, cal_done, cal_fail, ratio_err, stepped;
    int band, state;

    explicit Status(std::uint32_t word)
        : locked(word & 1), cal_done(word >> 1 & 1), cal_fail(word >> 2 & 1), ratio_err(word >> 3 & 1),
          stepped(word >> 4 & 1), band(static_cast<int>(word >> 8 & 63)), state(static_cast<int>(word >> 16 & 15)) {}
};

constexpr int state_locked = 5;
constexpr int state_fail = 6;
constexpr std::uint32_t reset_ratio_word = 0x19E66666;
constexpr double run_s = 60e-6;

// Checks of one case; the case fails on the first check that fails, and says which
class Case {
public:
    explicit Case(std::string name) : name_(std::move(name)) {}

    void expect(bool condition, const std::string& what) {
        if (!condition && passed_) {
            passed_ = false;
            failure_ = what;
        }
    }
    void note(const std::string& text) { notes_ += (notes_.empty() ? "" : ", ") + text; }
    bool passed() const { return passed_; }
    const std::string& name() const { return name_; }

    void report() const {
        std::printf("# %-24s %s", name_.c_str(), passed_ ? "pass" : "FAIL");
        if (!passed_) std::printf(": %s", failure_.c_str());
        if (!notes_.empty()) std::printf(" (%s)", notes_.c_str());
        std::printf("\n");
        std::fflush(stdout);
    }

private:
    std::string name_;
    bool passed_ = true;
    std::string failure_;
    std::string notes_;
};

std::string format(const char* pattern, double value) {
    char text[64];
    std::snprintf(text, sizeof text, pattern, value);
    return text;
}

TuningTable scaled(const TuningTable& table, double factor) {
    TuningTable result = table;
    for (auto& row : result.frequency_hz)
        for (auto& f : row) f *= factor;
    return result;
}

// The band whose frequency at vtune lies nearest the target
int nearest_band(const TuningTable& table, double vtune, double target_hz) {
    int best = 0;
    for (int code = 1; code < table.codes(); ++code)
        if (std::fabs(table.frequency(code, vtune) - target_hz) < std::fabs(table.frequency(best, vtune) - target_hz))
            best = code;
    return best;
}

// vtune at which a band runs at f_hz, on its table continued straight past the ends
double lock_point(const TuningTable& table, int code, double f_hz) {
    double low = -1, high = 2.5;
    for (int i = 0; i < 200; ++i) {
        double middle = 0.5 * (low + high);
        if (table.frequency(code, middle) < f_hz) low = middle;
        else high = middle;
    }
    return 0.5 * (low + high);
}

// A cold start that must lock: sequence, flags, nearest band, 10 ppm and the count register
void expect_lock(Case& c, Session& session, const ColdStart& start, const ModelParams& params) {
    Status status(start.status);
    const double target = 2 * start.ratio * params.fref_hz;
    c.note("band " + std::to_string(start.band) + format(", vtune %.3f V", start.vtune_end) +
           format(", 10 ppm at %.2f us", start.settling.time_s * 1e6));
    c.expect(!start.cal_fail && !status.cal_fail, "cal_fail raised");
    c.expect(start.locked && status.locked, "not locked at the end");
    c.expect(status.cal_done, "cal_done not set");
    c.expect(status.state == state_locked, "sequencer not in its locked state");
    c.expect(status.band == start.band, "STATUS band differs from the band output");
    c.expect(start.settling.settled, "frequency not held within 10 ppm");
    c.expect(start.vtune_end > params.monitor_low_v && start.vtune_end < params.monitor_high_v,
             "vtune outside the monitor's window");
    int nearest = nearest_band(session.loop().params().tuning, start.search_vtune, target);
    double chosen_error = std::fabs(session.loop().params().tuning.frequency(start.search_band, start.search_vtune) - target);
    double best_error = std::fabs(session.loop().params().tuning.frequency(nearest, start.search_vtune) - target);
    c.expect(chosen_error <= best_error + 5e-4 * target,
             "search chose band " + std::to_string(start.search_band) + ", nearest is " + std::to_string(nearest));
    double count = session.read(reg::count) & 0xFFFF;
    c.expect(std::fabs(count - 128 * start.ratio) < 0.01 * 128 * start.ratio, "COUNT far from 128 N");
}

ColdStart start_with(Session& session, std::uint32_t word) { return cold_start(session, word, run_s); }

}  // namespace

int run_logic_bench(const std::map<std::string, std::string>& options) {
    // Typical is needed by every case. A file given as "none" has not been
    // recorded, and each case that needs it fails as such.
    auto load = [&](const std::string& key) -> std::optional<ModelParams> {
        auto it = options.find(key);
        if (it == options.end()) throw ModelError("missing --" + key);
        if (it->second == "none") return std::nullopt;
        return read_params_file(it->second);
    };
    const std::vector<std::pair<std::string, std::optional<ModelParams>>> corners{
        {"typical", load("typical")},
        {"slow", load("slow")},
        {"fast", load("fast")},
    };
    if (!corners[0].second) throw ModelError("the typical parameter file is needed");
    const ModelParams& typical = *corners[0].second;
    const std::optional<ModelParams> cold = load("cold");
    const std::optional<ModelParams> hot = load("hot");
    const std::optional<ModelParams> slow_cold = load("slow-cold");
    for (const std::optional<ModelParams>* params : {&corners[0].second, &corners[1].second, &corners[2].second,
                                                     &cold, &hot, &slow_cold})
        if (*params) {
            require_all_bands(**params, "the logic bench");
            require_start_time(**params, "the logic bench");
        }

    std::vector<Case> cases;
    auto finish = [&](Case& c) {
        c.report();
        cases.push_back(c);
    };
    std::printf("# logic bench: the Verilated logic around the loop model\n");

    // Cold start at both ends of the range and at the design point, every corner
    const std::vector<std::pair<std::string, std::uint32_t>> ratios{
        {"25p334", ratio_word_lowest}, {"25p9", ratio_word(25.9)}, {"26p6", ratio_word_highest}};
    std::map<std::string, int> design_bands;
    std::map<std::string, double> search_vtunes;
    for (const auto& corner : corners) {
        for (const auto& ratio : ratios) {
            Case c("cold_" + corner.first + "_" + ratio.first);
            if (!corner.second) {
                c.expect(false, "no parameter file recorded at " + corner.first);
                finish(c);
                continue;
            }
            Session session(*corner.second);
            ColdStart start = start_with(session, ratio.second);
            expect_lock(c, session, start, *corner.second);
            if (ratio.first == "25p9") {
                design_bands[corner.first] = start.search_band;
                search_vtunes[corner.first] = start.search_vtune;
            }
            finish(c);
        }
    }

    // Ratios outside 25.334 to 26.600 are refused and keep the old value (R1)
    for (double refused : {25.2, 26.7}) {
        Case c(refused < 26 ? "ratio_refused_25p2" : "ratio_refused_26p7");
        Session session(typical);
        session.write(reg::ratio, ratio_word(refused));
        Status status(session.read(reg::status));
        c.expect(status.ratio_err, "ratio_err not set");
        c.expect(session.read(reg::ratio) == reset_ratio_word, "RATIO changed");
        session.write(reg::clear, 1 << 3);
        c.expect(!Status(session.read(reg::status)).ratio_err, "ratio_err not cleared");
        ColdStart start = start_with(session, reset_ratio_word);
        expect_lock(c, session, start, typical);
        finish(c);
    }
    {
        Case c("ratio_accepted_25p8");
        Session session(typical);
        session.write(reg::ratio, ratio_word(25.8));
        c.expect(!Status(session.read(reg::status)).ratio_err, "ratio_err set");
        c.expect(session.read(reg::ratio) == ratio_word(25.8), "RATIO not taken");
        ColdStart start = start_with(session, ratio_word(25.8));
        expect_lock(c, session, start, typical);
        finish(c);
    }

    // One nanosecond more from the core clock to the divider output (R2)
    {
        Case c("divider_delay_1ns");
        Session session(typical);
        session.loop().add_divider_delay(1e-9);
        ColdStart start = start_with(session, ratio_word(25.9));
        expect_lock(c, session, start, typical);
        c.expect(start.search_band == design_bands["typical"], "search chose another band than without the delay");
        finish(c);
    }

    // The logic's clocks 0.5 ns and 1 ns late, as through a clock tree: the divider
    // edge then comes before the logic's reference edge in many cycles of lock, and the
    // loop must still lock. A detector that sampled the pulses on the logic's
    // clock ended in cal_fail from about 0.6 ns on in the model.
    for (const auto& delay : {std::make_pair(std::string("0p5ns"), 0.5e-9), std::make_pair(std::string("1ns"), 1e-9)}) {
        for (const auto& corner : corners) {
            Case c("clock_delay_" + delay.first + "_" + corner.first);
            if (!corner.second) {
                c.expect(false, "no parameter file recorded at " + corner.first);
                finish(c);
                continue;
            }
            Session session(*corner.second);
            session.loop().set_clock_delay(delay.second);
            ColdStart start = start_with(session, ratio_word(25.9));
            expect_lock(c, session, start, *corner.second);
            c.expect(start.search_band == design_bands[corner.first], "search chose another band than without the delay");
            finish(c);
        }
    }

    // Cases that move what the band search reads: the count enable 1 ns late at
    // the counter, and a target half a count above the midpoint of the two bands around
    // 25.9 at the search voltage, as it is and with one count added to every decision.
    {
        Case c("count_enable_late_1ns");
        Session session(typical);
        session.loop().set_count_enable_delay(1e-9);
        ColdStart start = start_with(session, ratio_word(25.9));
        expect_lock(c, session, start, typical);
        c.expect(start.search_band == design_bands["typical"], "search chose another band than without the delay");
        finish(c);
    }
    const double search_vtune = search_vtunes["typical"];
    const double design_target = 2 * 25.9 * typical.fref_hz;
    int lower = nearest_band(typical.tuning, search_vtune, design_target);
    if (typical.tuning.frequency(lower, search_vtune) > design_target) --lower;
    const double middle =
        0.5 * (typical.tuning.frequency(lower, search_vtune) + typical.tuning.frequency(lower + 1, search_vtune));
    // one count is fref / 64 of VCO frequency over the 256-cycle gate
    const double midpoint_ratio = (middle + 0.5 * typical.fref_hz / 64) / (2 * typical.fref_hz);
    {
        const double ratio = midpoint_ratio;
        for (int extra : {0, 1}) {
            Case c(extra ? "midpoint_extra_count" : "midpoint");
            Session session(typical);
            session.loop().set_extra_gate_counts(extra);
            ColdStart start = start_with(session, ratio_word(ratio));
            c.note(format("N %.6f", ratio) + ", bands " + std::to_string(lower) + " and " + std::to_string(lower + 1));
            expect_lock(c, session, start, typical);
            c.expect(start.search_band == lower || start.search_band == lower + 1,
                     "search chose band " + std::to_string(start.search_band) + ", not one of the two");
            finish(c);
        }
    }

    // A pump that dies as the loop closes leaves vtune at the search voltage. The
    // frequency error of the chosen band then walks the phase through the lock window,
    // lock comes and goes, and the lock wait must end in cal_fail. At the midpoint
    // target the error is about half a band step, so each pass outside the window is
    // shorter than the time-out, which must still run on across the locks.
    for (const auto& target : {std::make_pair(std::string("dead_pump"), 25.9),
                               std::make_pair(std::string("dead_pump_midpoint"), midpoint_ratio)}) {
        Case c(target.first);
        Session session(typical);
        session.loop().kill_pump_at_close();
        ColdStart start = cold_start(session, ratio_word(target.second), 120e-6);
        Status status(start.status);
        const double f_target = 2 * start.ratio * typical.fref_hz;
        double error = typical.tuning.frequency(start.band, start.vtune_end) / f_target - 1;
        int locks = 0;
        for (std::size_t k = 1; k < session.cycles().size(); ++k)
            if (session.cycles()[k].locked && !session.cycles()[k - 1].locked) ++locks;
        c.note("band " + std::to_string(start.band) + format(", vtune %.3f V", start.vtune_end) +
               format(", %+.0f ppm", error * 1e6) + ", " + std::to_string(locks) + " locks");
        c.expect(start.cal_fail && status.cal_fail, "cal_fail not raised in 120 us");
        c.expect(!start.locked && !status.locked, "locked reported");
        c.expect(status.state == state_fail, "sequencer not in its failure state");
        finish(c);
    }

    // Band steps on a locked loop. The table is scaled so that the locked band's
    // lock point lies past a monitor trip, by a factor derived from the table: the next
    // band lands in the middle of the window where the band's own lock point is then
    // 20 mV or more past the trip, and otherwise the lock point is put 20 mV past it.
    // One step must follow, and the loop must relock where the table says. A larger
    // shift puts the next band's lock point 20 mV past the trip as well, and two steps
    // must follow.
    struct Shift {
        const char* name;
        int direction;  // +1: vtune above the upper trip, the band steps up
        int steps;
    };
    for (const Shift& shift : {Shift{"band_step_up", 1, 1}, Shift{"band_step_down", -1, 1},
                               Shift{"band_step_two_up", 1, 2}}) {
        Case c(shift.name);
        Session session(typical);
        ColdStart start = start_with(session, ratio_word(25.9));
        c.expect(start.locked && start.settling.settled, "no lock before the shift");
        const int band = start.band;
        const int landing_band = band + shift.direction * shift.steps;
        const TuningTable& table = typical.tuning;
        const double target = 2 * start.ratio * typical.fref_hz;
        const double middle = 0.5 * (typical.monitor_low_release_v + typical.monitor_high_release_v);
        const double trip = shift.direction > 0 ? typical.monitor_high_v : typical.monitor_low_v;
        // the lock point past the trip that puts the landing band mid-window, if far enough past
        double past = lock_point(table, band, table.frequency(landing_band, middle));
        if (shift.steps == 2) past = lock_point(table, band, table.frequency(band + shift.direction, trip + 0.02 * shift.direction));
        if (shift.direction * (past - trip) < 0.02) past = trip + 0.02 * shift.direction;
        const double factor = target / table.frequency(band, past);
        const double landing = lock_point(table, landing_band, table.frequency(band, past));
        c.note("band " + std::to_string(band) + format(" at %.3f V", session.loop().filter().vtune) +
               format(", table x %.5f", factor) + format(", lock point %.3f V", past) + ", expected band " +
               std::to_string(landing_band) + format(" at %.3f V", landing));
        c.expect(landing > typical.monitor_low_release_v + 0.03 && landing < typical.monitor_high_release_v - 0.03,
                 "the table gives no landing inside the window");
        session.loop().set_tuning(scaled(table, factor));
        session.run_until(session.loop().now() + 80e-6);
        Status after(session.read(reg::status));
        double vtune = session.loop().filter().vtune;
        c.note("band " + std::to_string(after.band) + format(" at %.3f V", vtune));
        c.expect(after.stepped, "the monitor did not step the band");
        c.expect(after.band == landing_band, "ended on band " + std::to_string(after.band));
        c.expect(after.locked && !after.cal_fail && after.state == state_locked, "not relocked");
        c.expect(std::fabs(vtune - landing) < 0.02, "relocked away from the table's lock point");
        finish(c);
    }

    // At slow the bands around N = 26.497 (7.949 GHz) are nearly equally near at the
    // search voltage, and the lower one locks near the upper trip: the search
    // must take one of the two and lock inside the window, and band 31 forced by the
    // override must hold lock there
    {
        Case c("cold_slow_26p497");
        const std::optional<ModelParams>& slow = corners[1].second;
        if (!slow) {
            c.expect(false, "no parameter file recorded at slow");
        } else {
            Session session(*slow);
            ColdStart start = start_with(session, ratio_word(26.497));
            const double target = 2 * start.ratio * slow->fref_hz;
            int lower = nearest_band(slow->tuning, start.search_vtune, target);
            if (slow->tuning.frequency(lower, start.search_vtune) > target) --lower;
            c.note("bands " + std::to_string(lower) + " and " + std::to_string(lower + 1) + " around the target");
            expect_lock(c, session, start, *slow);
            c.expect(start.search_band == lower || start.search_band == lower + 1,
                     "search chose band " + std::to_string(start.search_band) + ", not one of the two");
        }
        finish(c);
    }
    {
        Case c("override_slow_26p497_band31");
        const std::optional<ModelParams>& slow = corners[1].second;
        if (!slow) {
            c.expect(false, "no parameter file recorded at slow");
        } else {
            Session session(*slow);
            session.write(reg::band, 31);
            session.write(reg::ratio, ratio_word(26.497));
            session.write(reg::ctrl, 3);
            session.run_until(reset_release_s + run_s);
            Status status(session.read(reg::status));
            double vtune = session.loop().filter().vtune;
            Settling held = settling(session.cycles(), static_cast<double>(ratio_word(26.497)) / (1 << 24), slow->fref_hz);
            c.note(format("vtune %.3f V", vtune) + format(", 10 ppm at %.2f us", held.time_s * 1e6));
            c.expect(status.band == 31, "not on band 31");
            c.expect(status.locked && !status.cal_fail && status.state == state_locked, "not locked");
            c.expect(held.settled, "frequency not held within 10 ppm");
            c.expect(vtune > slow->monitor_low_v && vtune < slow->monitor_high_v, "vtune outside the monitor's window");
        }
        finish(c);
    }

    // Lock cold, then the hot tuning table: the monitor steps the band and the loop relocks (R3, R12).
    // At typical process the drift is about 0.1 V; at slow process it is about 0.6 V.
    auto heat = [&](const std::string& name, const std::optional<ModelParams>& cold_file,
                    const std::optional<ModelParams>& hot_file) {
        Case c(name);
        if (!cold_file || !hot_file) {
            c.expect(false, "no parameter file recorded for the cold or the hot table");
            finish(c);
            return;
        }
        const ModelParams& locked_cold = *cold_file;
        const ModelParams& heated = *hot_file;
        Session session(locked_cold);
        ColdStart start = start_with(session, ratio_word(25.9));
        Status before(start.status);
        c.expect(start.locked && start.settling.settled, "no cold lock before heating");
        double vtune_cold = session.loop().filter().vtune;
        const std::size_t switched = session.cycles().size();
        session.loop().set_tuning(heated.tuning);
        session.run_until(session.loop().now() + 60e-6);
        Status after(session.read(reg::status));
        std::vector<Cycle> later(session.cycles().begin() + static_cast<long>(switched), session.cycles().end());
        Settling relock = settling(later, start.ratio, locked_cold.fref_hz);
        double vtune_hot = session.loop().filter().vtune;
        c.note(format("vtune %.3f V", vtune_cold) + format(" cold, %.3f V hot", vtune_hot) + ", band " +
               std::to_string(before.band) + " to " + std::to_string(after.band));
        c.expect(after.stepped && after.band != before.band, "the monitor did not step the band");
        c.expect(after.locked && !after.cal_fail && after.state == state_locked, "not relocked");
        c.expect(relock.settled, "frequency not held within 10 ppm after the step");
        c.expect(vtune_hot > heated.monitor_low_v && vtune_hot < heated.monitor_high_v, "vtune outside the window");
        finish(c);
    };
    heat("hot_relock", cold, hot);
    heat("hot_relock_slow", slow_cold, corners[1].second);

    // Targets at the ends of the bank that the loop can still reach (R8): every
    // trial of the search is too slow (or too fast), and the loop closes at the end code
    struct Edge {
        const char* name;
        std::uint32_t word;
        int code;
        double vtune;
    };
    for (const Edge& edge : {Edge{"edge_top", ratio_word_highest, 63, 0.70}, Edge{"edge_bottom", ratio_word_lowest, 0, 0.40}}) {
        Case c(edge.name);
        ModelParams shifted = typical;
        double target = 2.0 * edge.word / (1 << 24) * typical.fref_hz;
        shifted.tuning = scaled(typical.tuning, target / typical.tuning.frequency(edge.code, edge.vtune));
        Session session(shifted);
        ColdStart start = start_with(session, edge.word);
        expect_lock(c, session, start, shifted);
        c.expect(start.band == edge.code, "not locked at the end code");
        finish(c);
    }

    // A table that cannot reach the target must end in calibration failure (R8)
    {
        Case c("out_of_reach");
        ModelParams shifted = typical;
        double target = 2.0 * ratio_word_highest / (1 << 24) * typical.fref_hz;
        shifted.tuning = scaled(typical.tuning, 0.97 * target / typical.tuning.frequency(63, 0.90));
        Session session(shifted);
        ColdStart start = start_with(session, ratio_word_highest);
        Status status(start.status);
        c.note("band " + std::to_string(start.band) + format(", vtune %.3f V", start.vtune_end));
        c.expect(start.cal_fail, "cal_fail output low");
        c.expect(status.cal_fail, "STATUS cal_fail flag not set");
        c.expect(!start.locked && !status.locked, "locked reported");
        c.expect(status.state == state_fail, "sequencer not in its failure state");
        finish(c);
    }

    int failures = 0;
    for (const Case& c : cases)
        if (!c.passed()) ++failures;
    std::printf("# %zu cases\n", cases.size());
    for (const Case& c : cases)
        if (!c.passed()) std::printf("# failed: %s\n", c.name().c_str());
    std::printf("failures = %d\n", failures);
    return 0;
}

}  // namespace sawquell
