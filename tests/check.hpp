// Known-answer test harness shared by the measurement, noise and model tests.
#pragma once

#include <cmath>
#include <exception>
#include <functional>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

namespace flebo::testing {

// Problems found by one test. Error is the exception that a bad input must raise.
template <typename Error>
class Check {
public:
    std::vector<std::string> problems;

    void that(bool condition, const std::string& what)
    {
        if (!condition)
            problems.push_back(what);
    }

    void near(const std::string& what, double got, double expected, double tolerance)
    {
        if (!(std::fabs(got - expected) <= tolerance)) {
            std::ostringstream text;
            text.precision(10);
            text << what << " is " << got << ", expected " << expected << " +- " << tolerance;
            problems.push_back(text.str());
        }
    }

    void relative(const std::string& what, double got, double expected, double share)
    {
        near(what, got, expected, std::fabs(expected) * share);
    }

    template <typename Body>
    void throws(const std::string& what, Body body)
    {
        try {
            body();
            problems.push_back(what + " did not fail");
        } catch (const Error&) {
        }
    }

    template <typename Body>
    void throws(const std::string& what, const std::string& message, Body body)
    {
        try {
            body();
            problems.push_back(what + " did not fail");
        } catch (const Error& error) {
            if (std::string(error.what()).find(message) == std::string::npos)
                problems.push_back(what + " failed with \"" + error.what() + "\", which lacks \"" + message + "\"");
        }
    }
};

struct Tally {
    int passed = 0;
    int failed = 0;
    int listed = 0;  // failed, but on the list of known misses
};

// One test: PASS, or FAIL with each problem on its own line. A listed test that fails prints MISS and
// does not count as failed; one that passes is reported, so that it can come off the list.
template <typename Error>
void run_test(Tally& tally, const std::string& name, const std::function<void(Check<Error>&)>& body,
              bool listed = false)
{
    Check<Error> check;
    try {
        body(check);
    } catch (const std::exception& error) {
        check.problems.push_back(std::string("unexpected exception: ") + error.what());
    }
    if (check.problems.empty()) {
        ++tally.passed;
        std::cout << "PASS " << name << (listed ? " (listed as a miss, now passes)" : "") << "\n" << std::flush;
        return;
    }
    if (listed)
        ++tally.listed;
    else
        ++tally.failed;
    std::cout << (listed ? "MISS " : "FAIL ") << name;
    for (const std::string& problem : check.problems)
        std::cout << "\n     " << problem;
    std::cout << "\n" << std::flush;
}

}  // namespace flebo::testing
