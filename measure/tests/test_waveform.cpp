#include "support.hpp"

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <sstream>

using ashvel::InputError;
using Catch::Matchers::ContainsSubstring;

namespace {

ashvel::Waveform parse(const std::string& text)
{
    std::istringstream input(text);
    return ashvel::parse_waveform(input, "inline.txt");
}

}  // namespace

TEST_CASE("wrdata columns are read by name", "[waveform]")
{
    const ashvel::Waveform wave = ashvel::read_waveform(support::case_file("ramp.txt"));
    REQUIRE(wave.names == std::vector<std::string>{"time", "v(up)", "v(down)"});
    const ashvel::Trace up = wave.trace("v(up)");
    const ashvel::Trace down = wave.trace("v(down)");
    REQUIRE(up.time.size() == 4);
    CHECK(up.time[1] == 2e-10);
    CHECK(up.value[1] == 0.14);
    CHECK(down.value[1] == 0.56);
    CHECK(up.line.front() == 2);
    CHECK(up.line.back() == 5);
}

TEST_CASE("blank lines are skipped and line numbers kept", "[waveform]")
{
    const ashvel::Waveform wave = parse("\ntime v(a)\n0 0\n\n1e-12 0.7\n");
    CHECK(wave.header_line == 2);
    CHECK(wave.line == std::vector<int>{3, 5});
}

TEST_CASE("a missing waveform file fails naming the file", "[waveform][input]")
{
    CHECK_THROWS_WITH(ashvel::read_waveform(support::case_file("no_such_wave.txt")),
                      ContainsSubstring("no_such_wave.txt") && ContainsSubstring("cannot open"));
}

TEST_CASE("a missing column fails naming the column and the header line", "[waveform][input]")
{
    const ashvel::Waveform wave = ashvel::read_waveform(support::case_file("ramp.txt"));
    CHECK_THROWS_AS(wave.trace("v(ref_pfd)"), InputError);
    CHECK_THROWS_WITH(wave.trace("v(ref_pfd)"),
                      ContainsSubstring("ramp.txt:1:") && ContainsSubstring("v(ref_pfd)"));
    // The scale is not a signal column
    CHECK_THROWS_AS(wave.trace("time"), InputError);
}

TEST_CASE("a row with the wrong field count fails with its line", "[waveform][input]")
{
    CHECK_THROWS_WITH(ashvel::read_waveform(support::case_file("garbled_row.txt")),
                      ContainsSubstring("garbled_row.txt:4:") && ContainsSubstring("3 fields"));
    CHECK_THROWS_WITH(parse("time v(a) v(b)\n0 0 0\n1e-12 0.7\n"),
                      ContainsSubstring("inline.txt:3:") && ContainsSubstring("2 fields"));
}

TEST_CASE("a non-number fails with its line", "[waveform][input]")
{
    CHECK_THROWS_WITH(ashvel::read_waveform(support::case_file("not_a_number.txt")),
                      ContainsSubstring("not_a_number.txt:4:") && ContainsSubstring("'0.7V'"));
    CHECK_THROWS_WITH(parse("time v(a)\n0 0\n1e-12 nan\n"), ContainsSubstring("inline.txt:3:"));
    CHECK_THROWS_WITH(parse("time v(a)\n0 0\n1e-12 inf\n"), ContainsSubstring("inline.txt:3:"));
}

TEST_CASE("time that does not increase fails with its line", "[waveform][input]")
{
    CHECK_THROWS_WITH(ashvel::read_waveform(support::case_file("time_backwards.txt")),
                      ContainsSubstring("time_backwards.txt:4:") && ContainsSubstring("does not increase"));
    CHECK_THROWS_WITH(parse("time v(a)\n0 0\n2e-12 0.7\n1e-12 0\n"), ContainsSubstring("inline.txt:4:"));
}

TEST_CASE("an empty file, a missing header and a header without data fail", "[waveform][input]")
{
    CHECK_THROWS_WITH(parse(""), ContainsSubstring("inline.txt") && ContainsSubstring("empty"));
    CHECK_THROWS_WITH(parse("0 0\n1e-12 0.7\n"), ContainsSubstring("inline.txt:1:") && ContainsSubstring("column names"));
    CHECK_THROWS_WITH(parse("time v(a)\n"), ContainsSubstring("no data rows"));
    CHECK_THROWS_WITH(parse("time\n0\n"), ContainsSubstring("inline.txt:1:"));
}
