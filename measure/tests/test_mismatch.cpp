#include "ashvel/cli.hpp"
#include "ashvel/measure.hpp"
#include "ashvel/mismatch.hpp"
#include "support.hpp"

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cmath>
#include <cstdio>
#include <fstream>
#include <regex>
#include <sstream>

using ashvel::InputError;
using Catch::Approx;
using Catch::Matchers::ContainsSubstring;

namespace {

ashvel::MismatchResult draw(const std::string& netlist, std::uint64_t seed = 1,
                            std::vector<std::string> cells = {"cell_a"})
{
    ashvel::MismatchOptions options;
    options.seed = seed;
    options.cells = std::move(cells);
    std::istringstream input(netlist);
    return ashvel::add_threshold_mismatch(input, "inline.sp", options);
}

// delvtrand of one device in a written netlist, in volts
double offset_of(const std::string& netlist, const std::string& device)
{
    const std::regex pattern("(^|\\n)" + device + " [^\\n]* delvtrand=([-+0-9.eE]+)");
    std::smatch match;
    REQUIRE(std::regex_search(netlist, match, pattern));
    return std::stod(match[2]);
}

std::string one_device(const std::string& line)
{
    return ".subckt cell_a a b vdd vss\n" + line + "\n.ends\n";
}

}  // namespace

TEST_CASE("a known seed gives the same draw on every run", "[mismatch]")
{
    // Pinned from splitmix64 and Box-Muller; a change here moves every recorded mismatch figure.
    CHECK(ashvel::standard_normal(1, "pfd.nrpa1") == Approx(-1.2464593567).epsilon(1e-9));
    CHECK(ashvel::standard_normal(1, "pfd.nrpa1") == ashvel::standard_normal(1, "pfd.nrpa1"));
    CHECK(ashvel::standard_normal(2, "pfd.nrpa1") != ashvel::standard_normal(1, "pfd.nrpa1"));
    CHECK(ashvel::standard_normal(1, "pfd.nrpa") != ashvel::standard_normal(1, "pfd.nrpa1"));

    const std::string netlist = one_device("N1 a b vss vss nmos_lvt l=20n nfin=1");
    CHECK(draw(netlist, 5).netlist == draw(netlist, 5).netlist);
    CHECK(draw(netlist, 5).netlist != draw(netlist, 6).netlist);
}

TEST_CASE("many draws have mean 0 and sigma 1", "[mismatch]")
{
    const int count = 20000;
    double sum = 0.0;
    double squares = 0.0;
    for (int i = 0; i < count; ++i) {
        const double z = ashvel::standard_normal(7, "cell.n" + std::to_string(i));
        sum += z;
        squares += z * z;
    }
    const double mean = sum / count;
    const double sigma = std::sqrt(squares / count - mean * mean);
    CHECK(std::fabs(mean) < 0.03);
    CHECK(sigma == Approx(1.0).margin(0.03));

    // The same over the seeds of one device
    sum = squares = 0.0;
    for (int seed = 1; seed <= count; ++seed) {
        const double z = ashvel::standard_normal(static_cast<std::uint64_t>(seed), "out_buffer.nin_n");
        sum += z;
        squares += z * z;
    }
    CHECK(std::fabs(sum / count) < 0.03);
    CHECK(std::sqrt(squares / count) == Approx(1.0).margin(0.03));
}

TEST_CASE("sigma falls as one over root fins and with length", "[mismatch]")
{
    CHECK(ashvel::threshold_sigma(0.025, 1, 20e-9, 20e-9) == Approx(0.025));
    CHECK(ashvel::threshold_sigma(0.025, 4, 20e-9, 20e-9) == Approx(0.0125));
    CHECK(ashvel::threshold_sigma(0.025, 2, 40e-9, 20e-9) == Approx(0.0125));
    CHECK(ashvel::threshold_sigma(0.025, 1, 160e-9, 20e-9) == Approx(0.025 / std::sqrt(8.0)));
    CHECK_THROWS_AS(ashvel::threshold_sigma(0.025, 0, 20e-9, 20e-9), InputError);
    CHECK_THROWS_AS(ashvel::threshold_sigma(0.025, 1, 10e-9, 20e-9), InputError);

    // The draw belongs to the device name, so resizing scales its offset exactly
    const double one_fin = offset_of(draw(one_device("N1 a b vss vss nmos_lvt l=20n nfin=1")).netlist, "N1");
    const double four_fins = offset_of(draw(one_device("N1 a b vss vss nmos_lvt l=20n nfin=4")).netlist, "N1");
    const double long_one = offset_of(draw(one_device("N1 a b vss vss nmos_lvt l=80n nfin=1")).netlist, "N1");
    REQUIRE(one_fin != 0.0);
    CHECK(four_fins / one_fin == Approx(0.5).epsilon(1e-5));
    CHECK(long_one / one_fin == Approx(0.5).epsilon(1e-5));

    // Spread over many one-fin devices at 25 mV
    std::string netlist = ".subckt cell_a a vss\n";
    for (int i = 0; i < 4000; ++i)
        netlist += "N" + std::to_string(i) + " a a vss vss nmos_lvt l=20n nfin=1\n";
    netlist += ".ends\n";
    const std::string written = draw(netlist, 3).netlist;
    double squares = 0.0;
    for (int i = 0; i < 4000; ++i) {
        const double offset = offset_of(written, "N" + std::to_string(i));
        squares += offset * offset;
    }
    CHECK(std::sqrt(squares / 4000) == Approx(0.025).epsilon(0.05));
}

TEST_CASE("only device lines of the named cells change", "[mismatch]")
{
    const std::string netlist =
        "* header\n"
        ".subckt cell_a in out vdd vss\n"
        "* STAGE\n"
        "Nn out in vss vss nmos_lvt l=20n nfin=8 $ first stage\n"
        "Np out in vdd vdd pmos_lvt\n"
        "+ l=40n nfin=10\n"
        "Cw out vss {0.15f*cap_scale}\n"
        ".ends cell_a\n"
        ".subckt cell_b in out vdd vss\n"
        "Nn out in vss vss nmos_lvt l=20n nfin=8\n"
        ".ends\n";
    const ashvel::MismatchResult result = draw(netlist);
    CHECK(result.devices == 2);
    std::istringstream lines(result.netlist);
    std::vector<std::string> written;
    for (std::string line; std::getline(lines, line);)
        written.push_back(line);
    REQUIRE(written.size() == 11);
    CHECK(written[2] == "* STAGE");
    CHECK_THAT(written[3], ContainsSubstring("nfin=8 delvtrand="));
    CHECK_THAT(written[3], ContainsSubstring(" $ first stage"));
    CHECK(written[4] == "Np out in vdd vdd pmos_lvt");
    CHECK_THAT(written[5], ContainsSubstring("+ l=40n nfin=10 delvtrand="));
    CHECK(written[6] == "Cw out vss {0.15f*cap_scale}");
    CHECK(written[9] == "Nn out in vss vss nmos_lvt l=20n nfin=8");
}

TEST_CASE("a garbled device line or a missing cell fails", "[mismatch]")
{
    CHECK_THROWS_AS(draw(one_device("N1 a b vss vss nmos_lvt l=20n")), InputError);
    CHECK_THROWS_AS(draw(one_device("N1 a b vss vss nmos_lvt l=20x nfin=2")), InputError);
    CHECK_THROWS_AS(draw(one_device("N1 a b vss vss nmos_lvt l=20n nfin={fins}")), InputError);
    CHECK_THROWS_AS(draw(one_device("N1 a b nfin=2 l=20n")), InputError);
    CHECK_THROWS_AS(draw(one_device("N1 a b vss vss nmos_lvt l=20n nfin=2 delvtrand=0.01")), InputError);
    CHECK_THROWS_AS(draw(one_device("N1 a b vss vss nmos_lvt l = 20n nfin=2")), InputError);
    CHECK_THROWS_AS(draw(one_device("N1 a b vss vss nmos_lvt l=20n nfin=2"), 1, {"cell_c"}), InputError);
    CHECK_THROWS_AS(draw(".subckt cell_a a\nN1 a a a a nmos_lvt l=20n nfin=1\n"), InputError);
    CHECK_THROWS_AS(draw(".subckt cell_a a\nR1 a 0 1k\n.ends\n"), InputError);

    try {
        draw(one_device("N1 a b vss vss nmos_lvt l=20n"));
    } catch (const InputError& error) {
        CHECK_THAT(error.what(), ContainsSubstring("inline.sp:2:"));
        CHECK_THAT(error.what(), ContainsSubstring("no nfin="));
    }
}

TEST_CASE("spice numbers with scale suffixes", "[mismatch]")
{
    double value = 0.0;
    CHECK(ashvel::parse_spice_number("20n", value));
    CHECK(value == Approx(20e-9));
    CHECK(ashvel::parse_spice_number("1.5U", value));
    CHECK(value == Approx(1.5e-6));
    CHECK(ashvel::parse_spice_number("3meg", value));
    CHECK(value == Approx(3e6));
    CHECK(ashvel::parse_spice_number("2e-8", value));
    CHECK(value == Approx(2e-8));
    CHECK_FALSE(ashvel::parse_spice_number("20nm", value));
    CHECK_FALSE(ashvel::parse_spice_number("n", value));
    CHECK_FALSE(ashvel::parse_spice_number("", value));
}

TEST_CASE("command line writes the netlist or fails without writing", "[mismatch][cli]")
{
    const std::string input = support::scratch_file("mismatch_in.sp");
    const std::string output = support::scratch_file("mismatch_out.sp");
    {
        std::ofstream file(input);
        file << one_device("N1 a b vss vss nmos_lvt l=20n nfin=4");
    }
    std::remove(output.c_str());

    std::ostringstream out;
    std::ostringstream err;
    int status = ashvel::run_command({"mismatch", "--seed", "1", "--cells", "cell_a", "--output", output, input},
                                     out, err);
    CHECK(status == 0);
    CHECK_THAT(out.str(), ContainsSubstring("devices = 1\n"));
    std::ifstream written(output);
    std::stringstream text;
    text << written.rdbuf();
    CHECK(offset_of(text.str(), "N1") == Approx(0.0125 * ashvel::standard_normal(1, "cell_a.n1")).epsilon(1e-5));

    std::remove(output.c_str());
    std::ostringstream out2;
    status = ashvel::run_command({"mismatch", "--seed", "1", "--cells", "cell_a", "--output", output,
                                  support::scratch_file("no_such_netlist.sp")},
                                 out2, err);
    CHECK(status == 2);
    CHECK(out2.str().empty());
    CHECK_FALSE(std::ifstream(output).good());

    status = ashvel::run_command({"mismatch", "--seed", "1", "--cells", "cell_a,", "--output", output, input}, out2,
                                 err);
    CHECK(status == 2);
}
