// Counters and checks shared by the measurement tests; each test program includes it once
#pragma once

#include <cmath>
#include <cstdio>
#include <functional>
#include <string>

#include "measure.hpp"

namespace {

int failures = 0;
int checks = 0;

[[maybe_unused]] void check(bool condition, const std::string& what) {
    ++checks;
    if (!condition) {
        ++failures;
        std::printf("FAIL %s\n", what.c_str());
    }
}

[[maybe_unused]] void near(double value, double expected, double tolerance, const std::string& what) {
    bool ok = std::fabs(value - expected) <= tolerance;
    if (!ok) std::printf("     %s: got %.9g, expected %.9g\n", what.c_str(), value, expected);
    check(ok, what);
}

[[maybe_unused]] void throws(const std::function<void()>& action, const std::string& what) {
    bool thrown = false;
    try {
        action();
    } catch (const sawquell::MeasureError&) {
        thrown = true;
    }
    check(thrown, what);
}

}  // namespace
