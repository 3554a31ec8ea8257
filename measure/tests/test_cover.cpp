#include "support.hpp"

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <sstream>

using Catch::Matchers::ContainsSubstring;

namespace {

ashvel::Band band(const std::string& name, std::vector<double> frequencies)
{
    std::vector<double> vctrl;
    for (std::size_t i = 0; i < frequencies.size(); ++i)
        vctrl.push_back(0.1 * static_cast<double>(i));
    return {name, vctrl, frequencies};
}

std::vector<ashvel::Band> parse(const std::string& text)
{
    std::istringstream input(text);
    return ashvel::parse_tuning_table(input, "inline.csv");
}

}  // namespace

TEST_CASE("tuning table groups rows by band", "[cover]")
{
    const auto bands = ashvel::read_tuning_table(support::case_file("bands_overlap.csv"));
    REQUIRE(bands.size() == 4);
    CHECK(bands[0].name == "0");
    CHECK(bands[0].frequency_ghz == std::vector<double>{6.2, 3.8, 5.1});
    CHECK(bands[2].vctrl == std::vector<double>{0.2, 0.35, 0.5});
}

TEST_CASE("two-band cover of overlapping bands", "[cover]")
{
    // Extremes sit in the middle rows of some bands, so the end points come from min and max
    const auto cover = ashvel::two_band_cover(ashvel::read_tuning_table(support::case_file("bands_overlap.csv")), 4.0, 7.5);
    CHECK(cover.high_reached);
    CHECK(cover.low_reached);
    CHECK(cover.low_ghz == 3.9);
    CHECK(cover.high_ghz == 7.6);
}

TEST_CASE("a gap covered once splits the two-band cover", "[cover]")
{
    auto bands = ashvel::read_tuning_table(support::case_file("bands_gap.csv"));
    auto cover = ashvel::two_band_cover(bands, 4.0, 7.5);
    CHECK(cover.low_ghz == 5.8);
    CHECK(cover.high_ghz == 5.5);

    std::reverse(bands.begin(), bands.end());
    cover = ashvel::two_band_cover(bands, 4.0, 7.5);
    CHECK(cover.low_ghz == 5.8);
    CHECK(cover.high_ghz == 5.5);
}

TEST_CASE("touching two-band pieces join", "[cover]")
{
    // [4, 6] twice by a and b, [6, 8] twice by c and d
    const std::vector<ashvel::Band> bands = {band("a", {3.0, 6.0}), band("b", {4.0, 6.0}),
                                             band("c", {6.0, 8.0}), band("d", {8.5, 6.0})};
    const auto cover = ashvel::two_band_cover(bands, 4.0, 7.5);
    CHECK(cover.low_ghz == 4.0);
    CHECK(cover.high_ghz == 8.0);
}

TEST_CASE("an end not covered twice reports the other end", "[cover]")
{
    // Only [4.5, 4.9] and [5, 6] are covered twice
    std::vector<ashvel::Band> bands = {band("a", {4.5, 6.0}), band("b", {5.0, 7.0}), band("c", {3.0, 4.9})};
    auto cover = ashvel::two_band_cover(bands, 4.0, 7.5);
    CHECK_FALSE(cover.high_reached);
    CHECK_FALSE(cover.low_reached);
    CHECK(cover.low_ghz == 7.5);
    CHECK(cover.high_ghz == 4.0);

    // Low end covered twice but not the high end
    bands.push_back(band("d", {3.5, 5.2}));
    cover = ashvel::two_band_cover(bands, 4.0, 7.5);
    CHECK_FALSE(cover.high_reached);
    CHECK(cover.low_reached);
    CHECK(cover.low_ghz == 7.5);
    CHECK(cover.high_ghz == 6.0);
}

TEST_CASE("tuning table errors name the file and line", "[cover][input]")
{
    CHECK_THROWS_WITH(ashvel::read_tuning_table(support::case_file("no_such_table.csv")),
                      ContainsSubstring("no_such_table.csv") && ContainsSubstring("cannot open"));
    CHECK_THROWS_WITH(ashvel::read_tuning_table(support::case_file("bands_garbled.csv")),
                      ContainsSubstring("bands_garbled.csv:3:") && ContainsSubstring("2 fields"));
    CHECK_THROWS_WITH(parse("band,vctrl,frequency\n0,0.2,5\n"), ContainsSubstring("inline.csv:1:"));
    CHECK_THROWS_WITH(parse("band,vctrl_v,frequency_ghz\n0,0.2,5.0\n0,0.3,five\n"),
                      ContainsSubstring("inline.csv:3:") && ContainsSubstring("'five'"));
    CHECK_THROWS_WITH(parse("band,vctrl_v,frequency_ghz\n"), ContainsSubstring("no rows"));
    CHECK_THROWS_WITH(parse(""), ContainsSubstring("empty"));
}
