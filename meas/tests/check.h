#pragma once

#include "meas.h"

#include <functional>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

struct Failure : std::runtime_error { using std::runtime_error::runtime_error; };

struct Context {
    std::string cases;    // tests/cases/meas
    std::string scratch;  // cleared before the run
};

using Test = std::pair<std::string, std::function<void(const Context&)>>;

std::vector<Test> edge_tests();
std::vector<Test> raw_tests();

void expect(bool condition, const std::string& what);
void expect_near(double actual, double wanted, double tolerance, const std::string& what);
void expect_times(const std::vector<double>& actual, const std::vector<double>& wanted,
                  double tolerance, const std::string& what);

// Passes only when body throws meas::Error and the message contains every one of words.
void expect_error(const std::function<void()>& body, const std::vector<std::string>& words);
