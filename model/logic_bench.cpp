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
    int design_band = -1;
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
            if (corner.first == "typical" && ratio.first == "25p9") design_band = start.search_band;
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
        c.expect(start.search_band == design_band, "search chose another band than without the delay");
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
