// tiny test harness for the unit tests
#pragma once

#include <cstdlib>
#include <functional>
#include <iostream>
#include <string>
#include <vector>

namespace unit {

struct Case {
    std::string name;
    std::function<void()> body;
};

inline std::vector<Case>& cases() {
    static std::vector<Case> all;
    return all;
}

inline int& failures() {
    static int count = 0;
    return count;
}

struct Register {
    Register(const std::string& name, std::function<void()> body) { cases().push_back({name, std::move(body)}); }
};

inline int run() {
    int failed_cases = 0;
    for (const auto& test : cases()) {
        int before = failures();
        try {
            test.body();
        } catch (const std::exception& error) {
            std::cerr << test.name << ": unexpected exception: " << error.what() << "\n";
            ++failures();
        }
        bool failed = failures() != before;
        failed_cases += failed;
        std::cout << (failed ? "FAIL " : "ok   ") << test.name << "\n";
    }
    std::cout << cases().size() - failed_cases << " passed, " << failed_cases << " failed\n";
    return failed_cases ? 1 : 0;
}

}  // namespace unit

#define UNIT_JOIN2(a, b) a##b
#define UNIT_JOIN(a, b) UNIT_JOIN2(a, b)
#define TEST(name) \
    static void name(); \
    static unit::Register UNIT_JOIN(register_, name)(#name, name); \
    static void name()
#define CHECK(condition) \
    do { \
        if (!(condition)) { \
            std::cerr << __FILE__ << ":" << __LINE__ << ": CHECK(" #condition ") failed\n"; \
            ++unit::failures(); \
        } \
    } while (0)
#define CHECK_THROWS(statement) \
    do { \
        bool thrown = false; \
        try { \
            statement; \
        } catch (...) { \
            thrown = true; \
        } \
        if (!thrown) { \
            std::cerr << __FILE__ << ":" << __LINE__ << ": " #statement " did not throw\n"; \
            ++unit::failures(); \
        } \
    } while (0)
#define UNIT_MAIN() \
    int main() { return unit::run(); }
