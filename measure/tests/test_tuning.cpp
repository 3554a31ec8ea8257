#include "ashvel/cli.hpp"
#include "support.hpp"

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <sstream>

using Catch::Approx;
using Catch::Matchers::ContainsSubstring;

namespace {

std::vector<ashvel::Band> table(const std::string& text)
{
    std::istringstream input(text);
    return ashvel::parse_tuning_table(input, "inline.csv");
}

std::vector<ashvel::CrossingRun> crossings(const std::string& text)
{
    std::istringstream input(text);
    return ashvel::parse_crossings(input, "inline.csv");
}

// Crossings 1 to count, the first few periods short, then steady
ashvel::CrossingRun settling_run(const std::string& band, double early_period, std::size_t early, double period)
{
    ashvel::CrossingRun run{band, 0.2, {20 * support::ps}};
    for (std::size_t i = 1; i < 12; ++i)
        run.time.push_back(run.time.back() + (i <= early ? early_period : period));
    return run;
}

}  // namespace

TEST_CASE("table shift gives the signed largest change and the mean", "[tuning]")
{
    const auto before = table("band,vctrl_v,frequency_ghz\n3,0.20000,5.0\n3,0.45000,6.0\n4,0.20000,4.0\n");
    const auto after = table("band,vctrl_v,frequency_ghz\n4,0.20000,4.0\n3,0.45000,5.88\n3,0.20000,5.05\n");

    auto shift = ashvel::table_shift(before, after);
    CHECK(shift.rows == 3);
    CHECK(shift.largest_pct == Approx(-2.0));
    CHECK(shift.band == "3");
    CHECK(shift.vctrl == Approx(0.45));
    CHECK(shift.mean_pct == Approx(-1.0 / 3.0));

    // Worst point first in the other order
    shift = ashvel::table_shift(after, before);
    CHECK(shift.largest_pct == Approx(100.0 * (6.0 / 5.88 - 1.0)));
    CHECK(shift.vctrl == Approx(0.45));
}

TEST_CASE("table shift refuses tables with different points", "[tuning]")
{
    const auto before = table("band,vctrl_v,frequency_ghz\n3,0.20000,5.0\n3,0.45000,6.0\n");
    CHECK_THROWS_WITH(ashvel::table_shift(before, table("band,vctrl_v,frequency_ghz\n3,0.20000,5.0\n")),
                      ContainsSubstring("missing after"));
    CHECK_THROWS_WITH(ashvel::table_shift(table("band,vctrl_v,frequency_ghz\n3,0.20000,5.0\n"), before),
                      ContainsSubstring("points"));
    CHECK_THROWS_WITH(
        ashvel::table_shift(before, table("band,vctrl_v,frequency_ghz\n3,0.20000,5.0\n3,0.45000,6.0\n3,0.45,6.1\n")),
        ContainsSubstring("twice"));
    CHECK_THROWS_WITH(ashvel::table_shift(before, table("band,vctrl_v,frequency_ghz\n3,0.20000,5.0\n3,0.45000,-1\n")),
                      ContainsSubstring("no frequency"));
}

TEST_CASE("window error of a ring that starts fast", "[tuning]")
{
    // Periods 1 and 2 are 99 ps, the rest 100 ps, so crossings 2 to 4 read 1/99 high and 4 to 7 read true
    const auto run = settling_run("16", 99 * support::ps, 2, 100 * support::ps);
    CHECK(ashvel::window_error(run, 1, 3, 6, 12) == Approx(100.0 / 99.0 - 1.0));
    CHECK(ashvel::window_error(run, 2, 4, 6, 12) == Approx((100.0 / 99.5 - 1.0)));
    CHECK(ashvel::window_error(run, 4, 7, 6, 12) == Approx(0.0).margin(1e-12));
}

TEST_CASE("worst window error is the largest magnitude in either order", "[tuning]")
{
    const auto fast = settling_run("11", 98 * support::ps, 3, 100 * support::ps);
    const auto slow = settling_run("30", 101 * support::ps, 3, 100 * support::ps);

    auto worst = ashvel::worst_window_error({slow, fast}, 1, 4, 6, 12);
    CHECK(worst.run == 1);
    CHECK(worst.error == Approx(100.0 / 98.0 - 1.0));

    worst = ashvel::worst_window_error({fast, slow}, 1, 4, 6, 12);
    CHECK(worst.run == 0);
    CHECK(worst.error == Approx(100.0 / 98.0 - 1.0));

    const auto slower = settling_run("31", 104 * support::ps, 3, 100 * support::ps);
    worst = ashvel::worst_window_error({fast, slower}, 1, 4, 6, 12);
    CHECK(worst.run == 1);
    CHECK(worst.error == Approx(100.0 / 104.0 - 1.0));
}

TEST_CASE("crossing tables that are short or garbled fail", "[tuning]")
{
    const auto runs = crossings("band,vctrl_v,crossings_s\n16,0.2,1e-11,2e-10,4e-10\n");
    REQUIRE(runs.size() == 1);
    CHECK(runs[0].time.size() == 3);
    CHECK_THROWS_WITH(ashvel::window_error(runs[0], 1, 3, 2, 4), ContainsSubstring("need 4"));
    CHECK_THROWS_WITH(ashvel::window_error(runs[0], 3, 3, 1, 2), ContainsSubstring("later one"));

    CHECK_THROWS_WITH(crossings("band,vctrl_v,crossings_s\n16,0.2,1e-11,abc,4e-10\n"), ContainsSubstring("not a number"));
    CHECK_THROWS_WITH(crossings("band,vctrl_v,crossings_s\n16,0.2,1e-11,-1,4e-10\n"), ContainsSubstring("not after"));
    CHECK_THROWS_WITH(crossings("band,vctrl_v,crossings_s\n16,0.2,4e-10,2e-10,5e-10\n"), ContainsSubstring("not after"));
    CHECK_THROWS_WITH(crossings("band,vctrl,crossings\n16,0.2,1e-11,2e-10\n"), ContainsSubstring("header"));
    CHECK_THROWS_WITH(crossings("band,vctrl_v,crossings_s\n"), ContainsSubstring("no runs"));
    CHECK_THROWS_WITH(ashvel::read_crossings(support::case_file("no_such_crossings.csv")), ContainsSubstring("cannot open"));
}

TEST_CASE("table-shift and window-error on the command line", "[tuning][cli]")
{
    std::ostringstream out;
    std::ostringstream err;
    const std::string missing = support::case_file("no_such_table.csv");
    CHECK(ashvel::run_command({"table-shift", support::case_file("bands_overlap.csv"), missing}, out, err) == 2);
    CHECK(out.str().empty());
    CHECK_THAT(err.str(), ContainsSubstring("cannot open"));

    const std::string path = support::scratch_file("crossings.csv");
    {
        std::ofstream file(path);
        file << "band,vctrl_v,crossings_s\n";
        file << "16,0.2,1e-10,2e-10,3e-10,4e-10\n";
        file << "11,0.45,1e-10,1.8e-10,2.8e-10,3.8e-10\n";
    }
    std::ostringstream figures;
    CHECK(ashvel::run_command({"window-error", "--start", "1", "--end", "2", "--reference-start", "2",
                               "--reference-end", "4", path},
                              figures, err) == 0);
    CHECK(figures.str() == "window_error_b16_v200_pct = 0.000000\n"
                           "window_error_b11_v450_pct = 25.000000\n"
                           "window_error_worst_pct = 25.000000\n"
                           "window_error_worst_band = 11\n"
                           "window_error_worst_vctrl_v = 0.450000\n");
}
