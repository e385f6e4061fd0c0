// Checks and a parameter file for the model's tests
#pragma once

#include <cmath>
#include <cstdio>
#include <functional>
#include <sstream>
#include <stdexcept>
#include <string>

#include "params.hpp"

namespace test {

inline int failures = 0;
inline int checks = 0;

inline void check(bool condition, const std::string& what) {
    ++checks;
    if (!condition) {
        ++failures;
        std::printf("FAIL %s\n", what.c_str());
    }
}

inline void near(double value, double expected, double tolerance, const std::string& what) {
    bool ok = std::fabs(value - expected) <= tolerance;
    if (!ok) std::printf("     %s: got %.9g, expected %.9g\n", what.c_str(), value, expected);
    check(ok, what);
}

inline void throws(const std::function<void()>& action, const std::string& what) {
    bool thrown = false;
    try {
        action();
    } catch (const sawquell::ModelError&) {
        thrown = true;
    }
    check(thrown, what);
}

inline int summary() {
    std::printf("%d passed, %d failed\n", checks - failures, failures);
    return failures ? 1 : 0;
}

// A corner file with flat pump curves and straight tuning lines: band b runs
// at f_centre (1 + step b) at 0.6 V with slope kvco.
struct Corner {
    double f_centre = 7.8e9;
    double step = 0.002;
    double kvco = 75e6;
    double icp = 8e-4;
    double offset = 8e-5;
    double charge_gain[3] = {1.0, 1.0, 1.0};  // at 0.35 V, 0.6 V and 0.85 V, the monitor thresholds and the middle
    double vco_start = 2.9e-6;
    double pump_tilt = 0;  // relative rise of both pump currents a volt from 0.6 V
};

inline std::string params_text(const Corner& corner = {}) {
    std::ostringstream text;
    text.precision(12);
    text << "corner typical\n"
            "source written by the model tests\n"
            "fref_hz 150e6\nvdd_v 1.2\ntemp_c 25\n"
         << "icp_a " << corner.icp << "\noffset_a " << corner.offset << "  # sinking\n"
         << "r1_ohm 8200\nc1_f 94e-12\nc2_f 2.1e-12\nr3_ohm 34800\nc3_f 2.62e-13\n"
            "reset_delay_s 5.0e-10\ndivider_delay_s 1.5e-10\n"
         << "vco_start_s " << corner.vco_start << "\n"
         << "vpre_v 0.6\nprecharge_ohm 200\nmonitor_low_v 0.35\nmonitor_high_v 0.85\n"
         << "monitor_low_release_v 0.365\nmonitor_high_release_v 0.835\n"
            "pump_load_c_f 6e-13\npump_sense_r_ohm 1.5e6\npump_sense_c_f 1.3e-13\n"
            "monitor_load_c_f 3e-15\nmonitor_sense_r_ohm 1e6\nmonitor_sense_c_f 1e-13\n"
         << "lock_window_s 2.3e-9\n";
    text << "curve charge_gain 3\n0.35 " << corner.charge_gain[0] << "\n0.6 " << corner.charge_gain[1] << "\n0.85 "
         << corner.charge_gain[2] << "\n";
    for (const char* name : {"pump_up", "pump_down"}) {
        text << "curve " << name << " 7\n";
        for (double v : {0.25, 0.35, 0.5, 0.6, 0.75, 0.85, 0.95})
            text << v << " " << corner.icp * (1 + corner.pump_tilt * (v - 0.6)) << "\n";
    }
    const double voltages[] = {0.30, 0.35, 0.40, 0.50, 0.55, 0.60, 0.65, 0.70, 0.80, 0.85, 0.90};
    text << "tuning 64 11";
    for (double v : voltages) text << " " << v;
    text << "\n";
    for (int code = 0; code < 64; ++code) {
        text << code;
        for (double v : voltages) text << " " << corner.f_centre * (1 + corner.step * code) + corner.kvco * (v - 0.6);
        text << "\n";
    }
    return text.str();
}

// The same file with one band's tuning on 0.30 to 0.90 V in 0.1 V steps, as the loop bench writes it
inline std::string one_band_text(int band, const Corner& corner = {}) {
    std::string text = params_text(corner);
    text.erase(text.find("tuning 64"));
    std::ostringstream tuning;
    tuning.precision(12);
    tuning << "tuning_band 7 0.30 0.40 0.50 0.60 0.70 0.80 0.90\n" << band;
    for (int i = 0; i < 7; ++i)
        tuning << " " << corner.f_centre * (1 + corner.step * band) + corner.kvco * (0.3 + 0.1 * i - 0.6);
    tuning << "\n";
    return text + tuning.str();
}

// A file's text without its vco_start_s line, as the loop bench writes its step file
inline std::string without_start(const std::string& text) {
    std::size_t at = text.find("vco_start_s ");
    if (at == std::string::npos) throw std::runtime_error("no vco_start_s line");
    return text.substr(0, at) + text.substr(text.find('\n', at) + 1);
}

inline sawquell::ModelParams one_band(int band, const Corner& corner = {}) {
    std::istringstream in(one_band_text(band, corner));
    return sawquell::read_params(in);
}

inline sawquell::ModelParams params(const Corner& corner = {}) {
    std::istringstream in(params_text(corner));
    return sawquell::read_params(in);
}

}  // namespace test
