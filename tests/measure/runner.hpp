// ==============================================================================
// runner.hpp : minimal test runner with a pass and fail count
// ==============================================================================
#pragma once

#include <cmath>
#include <cstdio>
#include <exception>
#include <string>

namespace testing {

class Runner {
public:
    void check(bool ok, const std::string& name, const std::string& detail = "")
    {
        if (ok) {
            ++passed_;
            std::printf("PASS %s\n", name.c_str());
        } else {
            ++failed_;
            std::printf("FAIL %s %s\n", name.c_str(), detail.c_str());
        }
    }

    void near(double got, double want, double tolerance, const std::string& name)
    {
        const bool ok = std::isfinite(got) && std::fabs(got - want) <= tolerance;
        check(ok, name, "got " + std::to_string(got) + ", want " + std::to_string(want) +
                            " within " + std::to_string(tolerance));
    }

    // Passes only when the body throws; anything else is a failure.
    template <typename Body>
    void fails(const std::string& name, Body body)
    {
        try {
            body();
        } catch (const std::exception& error) {
            check(true, name + " (" + error.what() + ")");
            return;
        }
        check(false, name, "returned without an error");
    }

    // Runs a body that must not throw, counting a throw as a failure.
    template <typename Body>
    void run(const std::string& name, Body body)
    {
        try {
            body();
        } catch (const std::exception& error) {
            check(false, name, std::string("threw: ") + error.what());
        }
    }

    int finish() const
    {
        std::printf("%d passed, %d failed\n", passed_, failed_);
        return failed_ == 0 ? 0 : 1;
    }

private:
    int passed_ = 0;
    int failed_ = 0;
};

}  // namespace testing
