#include "check.h"
#include "table.h"

using measure::Error;
using measure::parse_table;

// NAMES AND VALUES
TEST(table_reads_spice_names)
{
    std::string text =
        "time v(xpll.outp) i(v.x1.vdd#branch) v(net:3)\n"
        " 0.00000000e+00  9.00000000e-01 -1.5e-3  1\n"
        " 1.00000000e-12  9.10000000e-01 -1.6e-3  2\n"
        "\n"
        " 3.00000000e-12  9.20000000e-01 -1.7e-3  3\n";
    auto table = parse_table(text, "t", {"v(xpll.outp)", "i(v.x1.vdd#branch)"});
    CHECK(table.names.size() == 4);
    CHECK(table.time.size() == 3);
    CHECK_NEAR(table.time[2], 3e-12, 1e-24);
    CHECK_NEAR(table.column("v(xpll.outp)")[1], 0.91, 1e-15);
    CHECK_NEAR(table.column("i(v.x1.vdd#branch)")[2], -1.7e-3, 1e-15);
    CHECK(table.columns.count("v(net:3)") == 0);
}

TEST(table_accepts_repeated_time)
{
    auto table = parse_table("time a\n0 1\n1e-12 2\n1e-12 3\n2e-12 4\n", "t", {"a"});
    CHECK(table.time.size() == 4);
    CHECK_NEAR(table.column("a")[2], 3.0, 0.0);
}

TEST(table_number_parser)
{
    double value = 0.0;
    CHECK(measure::parse_number("1.5e-9", value) && value == 1.5e-9);
    CHECK(measure::parse_number("-2", value) && value == -2.0);
    CHECK(measure::parse_number("+1.5", value) && value == 1.5);
    CHECK(measure::parse_number("1e-320", value) && value > 0.0);
    CHECK(!measure::parse_number("", value));
    CHECK(!measure::parse_number("+", value));
    CHECK(!measure::parse_number("+-1", value));
    CHECK(!measure::parse_number("--1", value));
    CHECK(!measure::parse_number("1.5x", value));
    CHECK(!measure::parse_number("abc", value));
    CHECK(!measure::parse_number("nan", value));
    CHECK(!measure::parse_number("-inf", value));
    CHECK(!measure::parse_number("1e999", value));
}

// BAD INPUT
TEST(table_rejects_garbled_input)
{
    CHECK_THROWS(parse_table("", "t", {"a"}));
    CHECK_THROWS(parse_table("  \n\n", "t", {"a"}));
    CHECK_THROWS(parse_table("time a\n", "t", {"a"}));
    CHECK_THROWS(parse_table("time a\n0 1\n1e-12\n", "t", {"a"}));
    CHECK_THROWS(parse_table("time a\n0 1\n1e-12 2 3\n", "t", {"a"}));
    CHECK_THROWS(parse_table("time a\n0 1\n1e-12 x\n", "t", {"a"}));
    CHECK_THROWS(parse_table("time a\n0 1\n1e-12 nan\n", "t", {"a"}));
    CHECK_THROWS(parse_table("time a\n0 1\n1e-12 NaN\n", "t", {"a"}));
    CHECK_THROWS(parse_table("time a\n0 1\n1e-12 inf\n", "t", {"a"}));
    CHECK_THROWS(parse_table("time a\n0 1\n2e-12 2\n1e-12 3\n", "t", {"a"}));
    CHECK_THROWS(parse_table("time a\n0 1\n", "t", {"b"}));
    CHECK_THROWS(parse_table("time a a\n0 1 2\n", "t", {"a"}));
}

TEST(table_checks_unwanted_columns)
{
    CHECK_THROWS(parse_table("time a b\n0 1 2\n1e-12 2 oops\n", "t", {"a"}));
}

TEST(table_missing_file)
{
    CHECK_THROWS(measure::read_table(check::work_dir + "/no_such_table.txt", {"a"}));
}
