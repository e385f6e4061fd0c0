// The parameter file reader: known values, and garbled or incomplete files that must fail

#include "support.hpp"

using namespace sawquell;
using namespace test;

namespace {

ModelParams parse(const std::string& text) {
    std::istringstream in(text);
    return read_params(in);
}

// The text with the first line that starts with key replaced
std::string replace_line(const std::string& text, const std::string& key, const std::string& line) {
    std::istringstream in(text);
    std::string out, current;
    bool done = false;
    while (std::getline(in, current)) {
        if (!done && current.rfind(key, 0) == 0) {
            done = true;
            if (!line.empty()) out += line + "\n";
            continue;
        }
        out += current + "\n";
    }
    if (!done) throw std::runtime_error("no line " + key);
    return out;
}

// The text without the block that starts with header and its data lines
std::string without_block(const std::string& text, const std::string& header, int lines) {
    std::size_t at = text.find(header);
    if (at == std::string::npos) throw std::runtime_error("no block " + header);
    std::size_t end = at;
    for (int i = 0; i <= lines; ++i) end = text.find('\n', end) + 1;
    return text.substr(0, at) + text.substr(end);
}

}  // namespace

int main() {
    const std::string good = params_text();

    // Values as written
    ModelParams p = parse(good);
    check(p.corner == "typical", "corner name");
    check(p.source == "written by the model tests", "source text to the end of the line");
    near(p.icp_a, 8e-4, 1e-15, "icp");
    near(p.offset_a, 8e-5, 1e-15, "offset, comment after the value");
    near(p.c3_f, 2.62e-13, 1e-25, "c3");
    near(p.pump_up.x.back(), 0.95, 1e-12, "last pump point");
    check(p.tuning.codes() == 64 && p.tuning.voltages.size() == 11, "tuning size");
    near(p.tuning.frequency(10, 0.6), 7.8e9 * 1.02, 1, "tuning value at a listed voltage");
    near(p.tuning.frequency(10, 0.45), 7.8e9 * 1.02 - 75e6 * 0.15, 1, "tuning value between voltages");
    near(p.tuning.band(63).slope(0.85), 75e6, 1e-3, "slope of a band");

    // Every required item missing in turn
    for (const char* key : {"corner", "source", "fref_hz", "vdd_v", "temp_c", "icp_a", "offset_a", "r1_ohm", "c1_f",
                            "c2_f", "r3_ohm", "c3_f", "reset_delay_s", "divider_delay_s", "vpre_v", "precharge_ohm",
                            "monitor_low_v", "monitor_high_v", "monitor_low_release_v",
                            "monitor_high_release_v", "pump_load_c_f", "pump_sense_r_ohm", "pump_sense_c_f",
                            "monitor_load_c_f", "monitor_sense_r_ohm", "monitor_sense_c_f", "lock_window_s"})
        throws([&] { parse(replace_line(good, std::string(key) + " ", "")); }, std::string("missing ") + key);

    // Charge gain against vtune, straight between its three points and held outside them,
    // with unequal ends in both orders
    for (int order = 0; order < 2; ++order) {
        Corner uneven;
        uneven.charge_gain[0] = order ? 0.90 : 0.95;
        uneven.charge_gain[1] = 1.0;
        uneven.charge_gain[2] = order ? 0.95 : 0.90;
        ModelParams curve = test::params(uneven);
        const double bottom = uneven.charge_gain[0], top = uneven.charge_gain[2];
        std::string tag = order ? " (reversed)" : "";
        near(curve.charge_gain_at(0.35), bottom, 1e-12, "charge gain at the lower threshold" + tag);
        near(curve.charge_gain_at(0.6), 1.0, 1e-12, "charge gain at 0.6 V" + tag);
        near(curve.charge_gain_at(0.85), top, 1e-12, "charge gain at the upper threshold" + tag);
        near(curve.charge_gain_at(0.475), (bottom + 1.0) / 2, 1e-12, "charge gain halfway below 0.6 V" + tag);
        near(curve.charge_gain_at(0.8), 1.0 + 0.8 * (top - 1.0), 1e-12, "charge gain near the upper threshold" + tag);
        near(curve.charge_gain_at(0.2), bottom, 1e-12, "charge gain held below the lower threshold" + tag);
        near(curve.charge_gain_at(1.1), top, 1e-12, "charge gain held above the upper threshold" + tag);
    }

    // The charge gain's curve: missing, of the wrong count, garbled, or at other voltages
    throws([&] { parse(without_block(good, "curve charge_gain", 3)); }, "missing charge gain");
    throws([&] { parse(replace_line(good, "curve charge_gain", "curve charge_gain 2")); },
           "charge gain announcing two points");
    throws([&] { parse(replace_line(replace_line(good, "curve charge_gain", "curve charge_gain 2"), "0.85 1", "")); },
           "charge gain of two points");
    throws([&] { parse(replace_line(good, "curve charge_gain", "curve charge_gain 4")); },
           "charge gain announcing four points");
    throws([&] { parse(replace_line(good, "0.6 1", "0.6 1.0x")); }, "garbled charge gain");
    throws([&] { parse(replace_line(good, "0.6 1", "0.6")); }, "charge gain without its value");
    throws([&] { parse(replace_line(good, "0.6 1", "0.6 -1")); }, "negative charge gain");
    throws([&] { parse(replace_line(good, "0.6 1", "0.6 0")); }, "zero charge gain");
    throws([&] { parse(replace_line(good, "0.6 1", "0.9 1")); }, "charge gain voltages out of order");
    throws([&] { parse(replace_line(good, "0.6 1", "0.65 1")); }, "middle point away from 0.6 V");
    throws([&] { parse(replace_line(good, "0.35 1", "0.40 1")); }, "lower point away from the threshold");
    throws([&] { parse(replace_line(good, "monitor_high_v", "monitor_high_v 0.86")); },
           "upper threshold away from the upper point");
    throws([&] { parse(replace_line(good, "curve charge_gain", "charge_gain 0.97")); }, "one charge gain for all vtune");
    throws([&] { parse(good + "curve charge_gain 3\n0.35 1\n0.6 1\n0.85 1\n"); }, "charge gain given twice");

    // The start-up time may be left out, and is then refused where the VCO starts with en
    check(p.has_vco_start, "start-up time read");
    near(p.vco_start_s, 2.9e-6, 1e-18, "start-up time");
    require_start_time(p, "a cold start");
    ModelParams no_start = parse(without_start(good));
    check(!no_start.has_vco_start, "file without a start-up time reads");
    throws([&] { require_start_time(no_start, "a cold start"); }, "file without a start-up time refused for a cold start");
    throws([&] { parse(replace_line(good, "vco_start_s", "vco_start_s -1e-6")); }, "negative start-up time");
    throws([&] { parse(replace_line(good, "vco_start_s", "vco_start_s 2.9us")); }, "garbled start-up time");
    throws([&] { parse(good + "vco_start_s 2.9e-6\n"); }, "start-up time given twice");

    // Garbled items
    throws([&] { parse(replace_line(good, "icp_a", "icp_a 8.0e-4x")); }, "number with trailing text");
    throws([&] { parse(replace_line(good, "icp_a", "icp_a")); }, "key without a value");
    throws([&] { parse(replace_line(good, "icp_a", "icp_a 8e-4 9e-4")); }, "two values");
    throws([&] { parse(replace_line(good, "icp_a", "icp_a nan")); }, "not a finite number");
    throws([&] { parse(replace_line(good, "c1_f", "c1_f -94e-12")); }, "negative capacitance");
    throws([&] { parse(good + "pump_gain 1\n"); }, "unknown key");
    throws([&] { parse(good + "icp_a 8e-4\n"); }, "key given twice");
    throws([&] { parse(replace_line(good, "monitor_high_v", "monitor_high_v 0.3")); }, "thresholds swapped");
    near(p.monitor_low_release_v, 0.365, 1e-12, "lower release threshold");
    near(p.monitor_high_release_v, 0.835, 1e-12, "upper release threshold");
    near(p.lock_window_s, 2.3e-9, 1e-21, "lock window");
    near(p.pump_load_c_f, 6e-13, 1e-25, "pump's own capacitance");
    near(p.pump_sense_r_ohm, 1.5e6, 1e-6, "pump's sense resistor");
    near(p.monitor_sense_c_f, 1e-13, 1e-25, "monitor's sense capacitance");
    throws([&] { parse(replace_line(good, "monitor_sense_r_ohm", "monitor_sense_r_ohm 0")); },
           "monitor sense resistor of zero");
    throws([&] { parse(replace_line(good, "pump_sense_c_f", "pump_sense_c_f -1.3e-13")); }, "negative sense capacitance");
    throws([&] { parse(replace_line(good, "pump_load_c_f", "pump_load_c_f -6e-13")); }, "negative pump load");
    near(parse(replace_line(good, "monitor_load_c_f", "monitor_load_c_f 0")).monitor_load_c_f, 0, 1e-30,
         "a load with no shunt");
    throws([&] { parse(replace_line(good, "monitor_high_release_v", "monitor_high_release_v 0.86")); },
           "upper release above its trip");
    throws([&] { parse(replace_line(good, "monitor_low_release_v", "monitor_low_release_v 0.34")); },
           "lower release below its trip");
    throws([&] {
        parse(replace_line(replace_line(good, "monitor_low_release_v", "monitor_low_release_v 0.835"),
                           "monitor_high_release_v", "monitor_high_release_v 0.365"));
    }, "release thresholds swapped");
    throws([&] { parse(replace_line(good, "lock_window_s", "lock_window_s 2.3e-10")); },
           "lock window inside the reset delay (a factor of ten lost)");
    throws([&] { parse(replace_line(good, "lock_window_s", "lock_window_s 2.3ns")); }, "garbled lock window");
    throws([&] { parse(replace_line(good, "curve pump_up", "curve pump_up 8")); }, "curve announces more lines");
    throws([&] { parse(replace_line(good, "curve pump_down", "curve pump_middle 7")); }, "unknown curve");
    throws([&] { parse(replace_line(good, "0.35 0.0008", "0.35 -0.0008")); }, "negative pump current");
    throws([&] { parse(replace_line(good, "0.5 0.0008", "0.2 0.0008")); }, "pump voltages out of order");
    throws([&] {
        parse(replace_line(good, "tuning", "tuning 64 11 0.30 0.35 0.40 0.50 0.52 0.60 0.65 0.70 0.80 0.85 0.90"));
    }, "tuning voltages lack 0.55 V");
    throws([&] { parse(replace_line(good, "tuning", "tuning 63 11 0.30 0.35 0.40 0.50 0.55 0.60 0.65 0.70 0.80 0.85 0.90")); },
           "63 codes");
    throws([&] { parse(replace_line(good, "tuning", "tuning 64 12 0.30 0.35 0.40 0.50 0.55 0.60 0.65 0.70 0.80 0.85 0.90")); },
           "voltage count differs from the list");
    throws([&] { parse(replace_line(good, "17 ", "")); }, "a tuning line missing");
    throws([&] { parse(replace_line(good, "17 ", "18 1 2 3 4 5 6 7 8 9 10 11")); }, "codes out of order");
    throws([&] { parse(good.substr(0, good.size() - 40)); }, "file cut short");
    throws([&] { parse(""); }, "empty file");
    throws([] { read_params_file("tests/cases/no_such_file.params"); }, "missing file");

    // One band's tuning, for the phase step alone
    ModelParams single = parse(one_band_text(26));
    check(single.tuning.only_band == 26 && single.tuning.holds(26), "one band held");
    check(!single.tuning.holds(25) && !single.tuning.holds(27) && !single.tuning.holds(64), "no other band held");
    near(single.tuning.frequency(26, 0.65), 7.8e9 * 1.052 + 75e6 * 0.05, 1, "one band's frequency between voltages");
    throws([&] { single.tuning.frequency(25, 0.6); }, "another band's frequency");
    throws([&] { require_all_bands(single, "the sweep"); }, "one band refused where every band is needed");
    require_all_bands(p, "the sweep");
    check(p.tuning.only_band == -1, "a full table holds every band");

    const std::string band_good = one_band_text(26);
    throws([&] { parse(replace_line(band_good, "tuning_band", "tuning_band 1 0.60")); }, "one voltage");
    throws([&] { parse(replace_line(band_good, "tuning_band", "tuning_band 7 0.30 0.40 0.50 0.60 0.70 0.80")); },
           "voltage count differs from the list");
    throws([&] { parse(replace_line(band_good, "tuning_band", "tuning_band 7 0.30 0.40 0.50 0.70 0.60 0.80 0.90")); },
           "voltages out of order");
    throws([&] { parse(replace_line(band_good, "26 ", "64 1 2 3 4 5 6 7")); }, "band past 63");
    throws([&] { parse(replace_line(band_good, "26 ", "2.5 1 2 3 4 5 6 7")); }, "band not whole");
    throws([&] { parse(replace_line(band_good, "26 ", "26 1 2 3 -4 5 6 7")); }, "negative frequency");
    throws([&] { parse(replace_line(band_good, "26 ", "26 1 2 3 4 5 6")); }, "a frequency missing");
    throws([&] { parse(replace_line(band_good, "26 ", "")); }, "no band line");
    throws([&] { parse(band_good + "27 1 2 3 4 5 6 7\n"); }, "a second band line");
    throws([&] { parse(good + "tuning_band 2 0.3 0.9\n26 7.7e9 7.8e9\n"); }, "tuning and tuning_band both");
    return summary();
}
