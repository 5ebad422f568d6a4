// ---------------------------------------------------------------------------
// test_measure.cpp  measurement parser and log fault scan
// ---------------------------------------------------------------------------
#include <fstream>
#include <functional>
#include <sstream>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "spice/measure.h"

using nodelle::log_faults;
using nodelle::MeasureError;
using nodelle::parse_measurements;

namespace {

std::string captured(const std::string& name)
{
    const std::string path = std::string(NODELLE_SOURCE_DIR) + "/tests/cases/spice/" + name;
    std::ifstream stream(path, std::ios::binary);
    if (!stream) throw std::runtime_error("missing test case " + path);
    std::ostringstream text;
    text << stream.rdbuf();
    return text.str();
}

// The call must throw MeasureError, and its message must hold every part.
void expect_error(const std::function<void()>& call, const std::vector<std::string>& parts)
{
    try {
        call();
    } catch (const MeasureError& error) {
        const std::string message = error.what();
        for (const auto& part : parts)
            EXPECT_NE(message.find(part), std::string::npos) << "'" << part << "' not in: " << message;
        return;
    }
    ADD_FAILURE() << "no MeasureError";
}

const std::vector<std::string> kBoth = {"t50", "t90"};

}  // namespace

// ---------------------------------------------------------------------------
// accepted logs
// ---------------------------------------------------------------------------
TEST(ParseMeasurements, GoodTwoPointLog)
{
    const auto points = parse_measurements(captured("rc_two_point.out"), kBoth, 2);
    ASSERT_EQ(points.size(), 2u);
    EXPECT_DOUBLE_EQ(points[0].at("t50"), 6.93151e-10);
    EXPECT_DOUBLE_EQ(points[0].at("t90"), 2.30259e-09);
    EXPECT_DOUBLE_EQ(points[1].at("t50"), 1.3863e-09);
    EXPECT_DOUBLE_EQ(points[1].at("t90"), 4.60517e-09);
    EXPECT_EQ(points[0].size(), 2u);
}

TEST(ParseMeasurements, PointLinesInAnyOrder)
{
    const auto points = parse_measurements("point 1 t50=2e-9 t90=4\npoint 0 t90=3 t50=-1.5\n", kBoth, 2);
    EXPECT_DOUBLE_EQ(points[0].at("t50"), -1.5);
    EXPECT_DOUBLE_EQ(points[1].at("t50"), 2e-9);
}

TEST(ParseMeasurements, OnlyLinesStartingWithPointAreRead)
{
    const std::string log = "pointer t50=x\n point 0 t50=x\nt50 = 3\npoint 0 t50=1 t90=2\n";
    const auto points = parse_measurements(log, kBoth, 1);
    EXPECT_DOUBLE_EQ(points[0].at("t50"), 1.0);
}

TEST(ParseMeasurements, MayFailNameThatFailedIsAbsent)
{
    const auto points =
        parse_measurements(captured("rc_no_crossing.out"), {"t50", "tnever"}, 2, {"tnever"});
    ASSERT_EQ(points.size(), 2u);
    for (const auto& point : points) {
        EXPECT_EQ(point.count("tnever"), 0u);
        EXPECT_EQ(point.count("t50"), 1u);
    }
    EXPECT_DOUBLE_EQ(points[1].at("t50"), 1.3863e-09);
}

TEST(ParseMeasurements, MayFailNameThatPassedIsKept)
{
    const auto points = parse_measurements("point 0 t50=1 t90=2\n", kBoth, 1, {"t90"});
    EXPECT_DOUBLE_EQ(points[0].at("t90"), 2.0);
}

TEST(ParseMeasurements, LargestFiniteValueAccepted)
{
    const auto points = parse_measurements("point 0 t50=1e308 t90=-1.7e308\n", kBoth, 1);
    EXPECT_DOUBLE_EQ(points[0].at("t50"), 1e308);
}

TEST(ParseMeasurements, LastPointIndexAccepted)
{
    EXPECT_NO_THROW(parse_measurements("point 0 t50=1 t90=2\npoint 1 t50=1 t90=2\n", kBoth, 2));
}

// ---------------------------------------------------------------------------
// rejected logs
// ---------------------------------------------------------------------------
TEST(ParseMeasurements, MissingName)
{
    const std::string log = "point 0 t50=1e-9\npoint 1 t50=2e-9 t90=3e-9\n";
    expect_error([&] { parse_measurements(log, kBoth, 2); }, {"point 0", "t90", "missing", "point 0 t50=1e-9"});
}

TEST(ParseMeasurements, MissingNameEvenWhenItMayFail)
{
    expect_error([] { parse_measurements("point 0 t50=1e-9\n", kBoth, 1, {"t90"}); }, {"point 0", "t90"});
}

TEST(ParseMeasurements, DuplicatedName)
{
    const std::string log = "point 0 t50=1 t50=2 t90=3\n";
    expect_error([&] { parse_measurements(log, kBoth, 1); }, {"point 0", "t50", "duplicated", log.substr(0, 25)});
}

TEST(ParseMeasurements, GarbledValue)
{
    expect_error([] { parse_measurements("point 0 t50=1.2x3e-9 t90=1\n", kBoth, 1); },
                 {"point 0", "t50", "1.2x3e-9", "not a finite number"});
}

TEST(ParseMeasurements, GarbledEntryWithoutEquals)
{
    expect_error([] { parse_measurements("point 0 t50=1 t90 2\n", kBoth, 1); }, {"point 0", "garbled"});
}

TEST(ParseMeasurements, NotANumber)
{
    expect_error([] { parse_measurements("point 0 t50=nan t90=1\n", kBoth, 1); }, {"t50", "nan"});
    expect_error([] { parse_measurements("point 0 t50=1 t90=NaN\n", kBoth, 1); }, {"t90", "NaN"});
}

TEST(ParseMeasurements, Infinite)
{
    expect_error([] { parse_measurements("point 0 t50=inf t90=1\n", kBoth, 1); }, {"t50"});
    expect_error([] { parse_measurements("point 0 t50=-inf t90=1\n", kBoth, 1); }, {"t50"});
    // just past the largest double
    expect_error([] { parse_measurements("point 0 t50=1e309 t90=1\n", kBoth, 1); }, {"t50", "1e309"});
}

TEST(ParseMeasurements, EmptyValueWithoutFailureLine)
{
    expect_error([] { parse_measurements("point 0 t50= t90=1\n", kBoth, 1); }, {"point 0", "t50", "empty value"});
}

TEST(ParseMeasurements, MayFailEmptyWithoutFailureLine)
{
    expect_error([] { parse_measurements("point 0 t50= t90=1\n", kBoth, 1, {"t50"}); }, {"t50", "empty value"});
}

// stderr reaches the log unbuffered, so a failure line can precede an
// earlier point line than its own
TEST(ParseMeasurements, FailureLineAheadOfItsPoint)
{
    const std::string log =
        "Error: measure  t90  trig(TARG) : out of interval\n"
        "point 0 t50=1 t90=2\n"
        "point 1 t50=1 t90=\n";
    expect_error([&] { parse_measurements(log, kBoth, 2); }, {"point 1", "t90", "out of interval"});
    const auto points = parse_measurements(log, kBoth, 2, {"t90"});
    EXPECT_DOUBLE_EQ(points[0].at("t90"), 2.0);
    EXPECT_EQ(points[1].count("t90"), 0u);
}

TEST(ParseMeasurements, FailedMeasurementFromNgspiceLog)
{
    expect_error([] { parse_measurements(captured("rc_no_crossing.out"), {"t50", "tnever"}, 2); },
                 {"point 0", "tnever", "failed", "out of interval", "point 0 t50=6.93151E-10 tnever="});
}

TEST(ParseMeasurements, FailureLineWithValueStillPresent)
{
    const std::string log =
        "Error: measure  t50  trig(TARG) : out of interval\n"
        "point 0 t50=1e-9 t90=2e-9\n";
    expect_error([&] { parse_measurements(log, kBoth, 1); }, {"point 0", "t50", "out of interval"});
}

// ngspice lowercases the name in its messages while the echo keeps the deck's
// spelling; these lines were printed by ngspice-45 for a measure named Tbad.
TEST(ParseMeasurements, FailureMatchedWhateverTheCase)
{
    const std::string log =
        "Error: measure  tbad  trig(TARG) : out of interval\n"
        "Error: &Tbad: no such variable.\n"
        " meas tran tbad trig v(in) val=0.9 rise=1 targ v(out) val=2.9 rise=1 failed!\n"
        "point 0 T50=6.93151E-10 Tbad=\n";
    expect_error([&] { parse_measurements(log, {"T50", "Tbad"}, 1); }, {"Tbad", "failed"});
    const auto points = parse_measurements(log, {"T50", "Tbad"}, 1, {"Tbad"});
    EXPECT_EQ(points[0].count("Tbad"), 0u);
    EXPECT_TRUE(log_faults(log, {"Tbad"}).empty());
}

TEST(ParseMeasurements, UnknownName)
{
    expect_error([] { parse_measurements("point 0 t50=1 t90=2 t99=3\n", kBoth, 1); },
                 {"point 0", "t99", "unknown"});
}

TEST(ParseMeasurements, MissingPoint)
{
    expect_error([] { parse_measurements(captured("rc_two_point.out"), kBoth, 3); }, {"point 2", "missing"});
    expect_error([] { parse_measurements("", kBoth, 1); }, {"point 0", "missing"});
}

TEST(ParseMeasurements, DuplicatedPoint)
{
    expect_error([] { parse_measurements("point 0 t50=1 t90=2\npoint 0 t50=1 t90=2\n", kBoth, 1); },
                 {"point 0", "duplicated point"});
}

TEST(ParseMeasurements, PointIndexJustPastRange)
{
    expect_error([] { parse_measurements("point 0 t50=1 t90=2\npoint 2 t50=1 t90=2\n", kBoth, 2); },
                 {"point 2", "out of range"});
    expect_error([] { parse_measurements("point 0 t50=1 t90=2\n", kBoth, 0); }, {"point 0"});
}

TEST(ParseMeasurements, PointIndexNotANumber)
{
    expect_error([] { parse_measurements("point x t50=1 t90=2\n", kBoth, 1); }, {"point x", "not a number"});
    expect_error([] { parse_measurements("point -1 t50=1 t90=2\n", kBoth, 1); }, {"point -1", "not a number"});
    expect_error([] { parse_measurements("point 99999999999999999999 t50=1\n", kBoth, 1); }, {"out of range"});
}

TEST(ParseMeasurements, MayFailNameMustBeExpected)
{
    EXPECT_THROW(parse_measurements("point 0 t50=1 t90=2\n", kBoth, 1, {"t10"}), MeasureError);
}

// ---------------------------------------------------------------------------
// log_faults
// ---------------------------------------------------------------------------
TEST(LogFaults, BackwardPwlWarning)
{
    const auto faults = log_faults(captured("rc_pwl_backward.out"));
    ASSERT_EQ(faults.size(), 1u);
    EXPECT_EQ(faults[0], "Warning : voltage source v1 has non-increasing PWL time points.");
}

TEST(LogFaults, CleanLogHasNone)
{
    EXPECT_TRUE(log_faults(captured("rc_two_point.out")).empty());
}

TEST(LogFaults, NgspiceErrorFirst)
{
    const auto faults = log_faults(captured("rc_bad_syntax.out"));
    ASSERT_FALSE(faults.empty());
    EXPECT_EQ(faults[0], "Error on line 5 or its substitute:");
}

TEST(LogFaults, MeasurementFailuresUnlessMayFail)
{
    const std::string log = captured("rc_no_crossing.out");
    EXPECT_EQ(log_faults(log).size(), 6u);
    EXPECT_EQ(log_faults(log, {"t50"}).size(), 6u);
    EXPECT_TRUE(log_faults(log, {"tnever"}).empty());
}

TEST(LogFaults, SimulatorMessagesWithoutErrorOrWarning)
{
    // the first line was printed by ngspice-45 for a misspelt meas command; the
    // rest are written here in the form ngspice uses, not captured from a run
    const std::vector<std::string> lines = {
        "mease: no such command available in ngspice",
        "doAnalyses: TRAN:  Timestep too small; time = 1e-09, timestep = 1e-22",
        "tran simulation(s) aborted",
        "Timestep too small",
    };
    for (const auto& line : lines) {
        const auto faults = log_faults("Note: Simulation executed from .control section\n" + line + "\n");
        ASSERT_EQ(faults.size(), 1u) << line;
        EXPECT_EQ(faults[0], line);
    }
}

TEST(LogFaults, CaseInsensitive)
{
    EXPECT_EQ(log_faults("WARNING: something\nerror: other\nfine\n").size(), 2u);
}

// ngspice-45 echoes the title of a deck as "Circuit: * title", lowercased
TEST(LogFaults, TitleEchoIsNotAFault)
{
    const std::string title = "Circuit: * setup error and warning probe\n";
    EXPECT_TRUE(log_faults("\nNote: No compatibility mode selected!\n\n" + title + "point 0 x=1\n").empty());

    // the same words elsewhere still end the job
    const auto faults = log_faults(title + "Circuit: * setup error and warning probe\n"
                                           "note: an error in the run\n"
                                           " Circuit: warning\n");
    ASSERT_EQ(faults.size(), 3u);
    EXPECT_EQ(faults[0], "Circuit: * setup error and warning probe");
    EXPECT_EQ(faults[1], "note: an error in the run");
    EXPECT_EQ(faults[2], " Circuit: warning");
    EXPECT_EQ(log_faults("warning ahead\n" + title).size(), 1u);
}
