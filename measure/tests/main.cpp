#include <catch2/catch_session.hpp>
#include <catch2/catch_test_case_info.hpp>
#include <catch2/reporters/catch_reporter_event_listener.hpp>
#include <catch2/reporters/catch_reporter_registrars.hpp>

#include <iostream>
#include <string>
#include <vector>

#ifndef TALLY_LABEL
#define TALLY_LABEL "measure"
#endif

namespace {

struct Tally {
    int passed = 0;
    int failed = 0;
    int unlisted_failures = 0;
    std::vector<std::string> listed_misses;
};

Tally tally;

// Counts test cases rather than assertions. A failing case tagged [!mayfail] is a listed miss.
class CaseCounter : public Catch::EventListenerBase {
public:
    using Catch::EventListenerBase::EventListenerBase;

    void testCaseEnded(const Catch::TestCaseStats& stats) override
    {
        const auto& assertions = stats.totals.assertions;
        if (assertions.failed + assertions.failedButOk == 0) {
            ++tally.passed;
            return;
        }
        ++tally.failed;
        if (stats.testInfo->okToFail())
            tally.listed_misses.push_back(stats.testInfo->name);
        else
            ++tally.unlisted_failures;
    }
};

}  // namespace

CATCH_REGISTER_LISTENER(CaseCounter)

int main(int argc, char** argv)
{
    const int result = Catch::Session().run(argc, argv);
    for (const std::string& name : tally.listed_misses)
        std::cout << "listed miss: " << name << "\n";
    std::cout << TALLY_LABEL ": " << tally.passed << " passed, " << tally.failed << " failed" << std::endl;
    return result != 0 || tally.unlisted_failures != 0 ? 1 : 0;
}
