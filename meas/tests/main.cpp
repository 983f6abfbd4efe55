#include "check.h"

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <sstream>

void expect(bool condition, const std::string& what)
{
    if (!condition)
        throw Failure(what);
}

void expect_near(double actual, double wanted, double tolerance, const std::string& what)
{
    if (!(std::abs(actual - wanted) <= tolerance)) {
        std::ostringstream text;
        text << what << ": got " << actual << ", expected " << wanted << " within " << tolerance;
        throw Failure(text.str());
    }
}

void expect_times(const std::vector<double>& actual, const std::vector<double>& wanted,
                  double tolerance, const std::string& what)
{
    if (actual.size() != wanted.size())
        throw Failure(what + ": got " + std::to_string(actual.size()) + " values, expected " +
                      std::to_string(wanted.size()));
    for (std::size_t i = 0; i < wanted.size(); ++i)
        expect_near(actual[i], wanted[i], tolerance, what + " [" + std::to_string(i) + "]");
}

void expect_error(const std::function<void()>& body, const std::vector<std::string>& words)
{
    try {
        body();
    } catch (const meas::Error& error) {
        std::string message = error.what();
        for (const std::string& word : words) {
            if (message.find(word) == std::string::npos)
                throw Failure("error message lacks '" + word + "': " + message);
        }
        return;
    }
    throw Failure("no meas::Error thrown");
}

int main(int argc, char** argv)
{
    int passed = 0, failed = 0;
    if (argc != 3) {
        std::printf("FAIL  setup: usage is meas_tests CASES_FOLDER SCRATCH_FOLDER\n");
        std::printf("0 passed, 1 failed\n");
        return 1;
    }

    Context context{argv[1], argv[2]};
    std::error_code code;
    std::filesystem::remove_all(context.scratch, code);
    std::filesystem::create_directories(context.scratch, code);
    if (code) {
        std::printf("FAIL  setup: cannot create %s: %s\n", argv[2], code.message().c_str());
        std::printf("0 passed, 1 failed\n");
        return 1;
    }

    std::vector<Test> tests = edge_tests();
    for (Test& test : raw_tests())
        tests.push_back(std::move(test));

    for (const Test& test : tests) {
        std::string problem;
        try {
            test.second(context);
        } catch (const Failure& failure) {
            problem = failure.what();
        } catch (const std::exception& error) {
            problem = std::string("unexpected exception: ") + error.what();
        }
        if (problem.empty()) {
            ++passed;
            std::printf("pass  %s\n", test.first.c_str());
        } else {
            ++failed;
            std::printf("FAIL  %s: %s\n", test.first.c_str(), problem.c_str());
        }
    }

    std::printf("%d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}
