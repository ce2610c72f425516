// AMI model library tests
#include <cmath>
#include <cstdio>
#include <cstring>
#include <functional>
#include <string>
#include <vector>

#include "ami_tree.h"
#include "channel.h"
#include "ctle.h"
#include "frontend.h"
#include "params.h"
#include "receiver.h"

extern "C" {
long AMI_Init(double*, long, long, double, double, char*, char**, void**, char**);
long AMI_GetWave(double*, long, double*, char**, void*);
long AMI_Close(void*);
}

using namespace jerphi;

namespace {

int passed = 0;
int failed = 0;
const char* kGood = "tests/cases/model_params_good.txt";
const char* kGarbled = "tests/cases/model_params_garbled.txt";

void check(bool condition, const std::string& what) {
    if (condition) {
        ++passed;
    } else {
        ++failed;
        std::printf("FAIL: %s\n", what.c_str());
    }
}

void near(double value, double expected, double tolerance, const std::string& what) {
    bool ok = std::fabs(value - expected) <= tolerance;
    check(ok, what + ": " + std::to_string(value) + " against " + std::to_string(expected));
}

bool contains(const char* text, const char* part) { return text && std::strstr(text, part) != nullptr; }

ModelParams good_params() {
    ModelParams params;
    std::string error;
    if (!read_params(kGood, params, error)) std::printf("FAIL: %s\n", error.c_str());
    return params;
}

void test_params() {
    std::puts("test_model: parameter file");
    ModelParams params;
    std::string error;
    check(read_params(kGood, params, error), "good parameter file reads: " + error);
    near(params.delay_ps[31], 700 + 31 * 31.25, 1e-9, "delay of code 31");
    near(params.half_phase_ckd_ps, -20, 1e-12, "CKDB phase");
    near(params.half_phase_cke_ps, 0, 1e-12, "CKEB phase");
    check(params.ctle_pole_hz.size() == 2 && params.ctle_zero_hz.size() == 1, "CTLE lists");
    near(params.decision_noise_mv(), 0.5, 1e-12, "noise of slicer and CTLE in power");
    check(!read_params("tests/cases/no_such_file.txt", params, error) && error.find("cannot read") != std::string::npos,
          "missing file fails");
    check(!read_params(kGarbled, params, error), "garbled file fails");
    std::string text;
    read_text(kGood, text);
    check(!parse_params(text + "slicer_gain = 3\n", params, error) && error.find("unknown") != std::string::npos,
          "unknown name fails");
    check(!parse_params(text + "half_phase_cke_ps = 0\n", params, error) && error.find("twice") != std::string::npos,
          "repeated name fails");
    check(!parse_params(text + "duty_ckd_pct = 48\n", params, error) && error.find("unknown") != std::string::npos,
          "duty cycle of an older file fails");

    // Half-rate phase: missing, garbled and out of range
    auto replaced = [&](const std::string& line, const std::string& by) {
        std::string changed = text;
        size_t at = changed.find(line);
        if (at != std::string::npos) changed.replace(at, line.size(), by);
        return changed;
    };
    check(!parse_params(replaced("half_phase_ckd_ps = -20\n", ""), params, error) &&
              error.find("missing parameter half_phase_ckd_ps") != std::string::npos,
          "missing CKDB phase fails");
    check(!parse_params(replaced("half_phase_cke_ps = 0\n", "half_phase_cke_ps = 0ps\n"), params, error) &&
              error.find("not a number") != std::string::npos,
          "garbled CKEB phase fails");
    check(!parse_params(replaced("half_phase_ckd_ps = -20\n", "half_phase_ckd_ps = -100.5\n"), params, error) &&
              error.find("half-rate phase") != std::string::npos,
          "CKDB phase beyond -100 ps fails");
    check(!parse_params(replaced("half_phase_cke_ps = 0\n", "half_phase_cke_ps = 100.5\n"), params, error) &&
              error.find("half-rate phase") != std::string::npos,
          "CKEB phase beyond 100 ps fails");
    check(parse_params(replaced("half_phase_ckd_ps = -20\n", "half_phase_ckd_ps = -100\n"), params, error),
          "CKDB phase of -100 ps reads: " + error);
    check(!parse_params(text + "just words\n", params, error), "line without '=' fails");
    check(!parse_params("", params, error) && error.find("missing") != std::string::npos, "empty file fails");
}

void test_tree() {
    std::puts("test_model: AMI parameter tree");
    AmiNode root;
    std::string error;
    check(parse_ami_tree("(jerphi (params_file \"a b.txt\") (seed 3) (tap (pre 1 2)))", root, error),
          "tree parses: " + error);
    check(root.name == "jerphi" && root.children.size() == 3, "root and children");
    check(root.children[0].values.size() == 1 && root.children[0].values[0] == "a b.txt", "quoted value");
    check(root.children[2].children[0].values.size() == 2, "nested leaf with two values");
    check(!parse_ami_tree("(jerphi (seed 3)", root, error), "missing ')' fails");
    check(!parse_ami_tree("jerphi (seed 3)", root, error), "missing '(' fails");
    check(!parse_ami_tree("(jerphi (seed \"3))", root, error), "open quote fails");
    check(!parse_ami_tree("(jerphi (seed 3)) x", root, error), "trailing text fails");
    check(!parse_ami_tree("(jerphi (seed 3 (x 1)))", root, error), "values mixed with branches fail");
    check(!parse_ami_tree("", root, error), "empty string fails");
}

void test_ctle() {
    std::puts("test_model: CTLE");
    ModelParams params = good_params();

    // One pole at 1 GHz: the step reaches 1 - 1/e after one time constant, at 1 ps and 25 ps steps
    params.ctle_dc_gain = 2.0;
    params.ctle_zero_hz.clear();
    params.ctle_pole_hz = {1e9};
    double tau_ps = 1e12 / (2 * M_PI * 1e9);
    for (double dt : {1.0, 25.0}) {
        CtleFilter filter(params, dt * 1e-12);
        filter.reset_rest();
        double output = 0;
        long steps = std::lround(4 * tau_ps / dt);
        filter.step(0.0);
        for (long k = 1; k <= steps; ++k) output = filter.step(1.0);
        double t = steps * dt;

        // The input ramps over the first step, so compare with the ramp response
        double ramp = 2.0 * (1 - tau_ps / dt * (std::exp(-(t - dt) / tau_ps) - std::exp(-t / tau_ps)));
        near(output, ramp, 1e-6, "one-pole step at dt " + std::to_string(dt) + " ps");
        near(output, 2.0 * (1 - std::exp(-4.0)), 0.1, "about 1 - e^-4 after four time constants");
    }

    // Zero below the pole: the step starts at gain times pole over zero
    params.ctle_dc_gain = 1.0;
    params.ctle_zero_hz = {2.5e8};
    params.ctle_pole_hz = {1e9};
    CtleFilter filter(params, 0.1e-12);
    filter.reset_rest();
    filter.step(0.0);
    double first = filter.step(1.0);
    near(first, 4.0, 0.05, "high-frequency gain of a zero at a quarter of the pole");
    double last = 0;
    for (int k = 0; k < 200000; ++k) last = filter.step(1.0);
    near(last, 1.0, 1e-3, "DC gain with the zero");

    // A steady start gives no transient
    CtleFilter steady(params, 1e-12);
    steady.reset_steady();
    near(steady.step(0.3), 0.3, 1e-12, "steady start");
    near(steady.step(0.3), 0.3, 1e-9, "steady after one step");

    // The impulse's sum is the DC gain
    std::vector<double> impulse(4000, 0.0);
    impulse[0] = 1.0;
    apply_ctle(params, 1e-12, impulse.data(), static_cast<long>(impulse.size()));
    double sum = 0;
    for (double x : impulse) sum += x;
    near(sum, 1.0, 2e-3, "sum of the equalised impulse");
}

void test_clock_and_words() {
    std::puts("test_model: clock instants and word packing");
    ModelParams params = good_params();
    params.half_phase_cke_ps = 12.5;

    // Fractional codes and the wrap
    near(table_delay(params.delay_ps, 2.5), 700 + 2.5 * 31.25, 1e-9, "fractional code");
    near(table_delay(params.delay_ps, 31.5), 700 + 31.5 * 31.25, 1e-9, "code 31.5 wraps to code 0 a period on");

    ClockModel clock(params, 0.0);
    PeriodInstants at = clock.instants(2);
    near(at.data_even, 2000 + 700 + 20, 1e-9, "CKD rise plus aperture");
    near(at.data_odd, 2000 + 700 + 500 - 20 + 20, 1e-9, "CKDB rise 20 ps early");
    near(at.edge_even, 2000 + 950 + 20, 1e-9, "CKE rise");
    near(at.edge_odd, 2000 + 950 + 500 + 12.5 + 20, 1e-9, "CKEB rise 12.5 ps late");

    // Code 31 from code 0 is one step earlier, and back again
    clock.set_code(31, 31);
    near(clock.instants(0).data_even, 700 - 31.25 + 20, 1e-9, "step down from code 0 to 31");
    near(clock.instants(0).edge_even, 950 - 31.25 + 20, 1e-9, "edge clock follows");
    clock.set_code(0, 0);
    near(clock.instants(0).data_even, 720, 1e-9, "step up from code 31 to 0");
    for (int k = 1; k <= 40; ++k) clock.set_code(k % 32, k % 32);
    near(clock.instants(0).data_even, 720 + 40 * 31.25, 1e-9, "forty steps up");

    // Signal high only at chosen instants of periods 0 to 7
    Sampler sampler(params, 1, false, 0.0);
    ClockModel reference(params, 0.0);
    std::vector<double> high = {reference.instants(1).data_even, reference.instants(2).data_odd,
                                reference.instants(3).edge_even, reference.instants(4).edge_odd};
    auto volts = [&](double t) {
        for (double h : high)
            if (std::fabs(t - h) < 0.5) return 1.0;
        return -1.0;
    };
    SampleWords word;
    std::vector<SampleWords> words;
    for (int p = 0; p < 8; ++p)
        if (sampler.sample_next(volts, word)) words.push_back(word);
    check(words.size() == 2, "two words from eight periods");
    if (words.size() == 2) {
        check(words[0].den == 0x2 && words[0].don == 0x4 && words[0].een == 0x8 && words[0].eon == 0,
              "first word: den bit 1, don bit 2, een bit 3");
        check(words[1].den == 0 && words[1].don == 0 && words[1].een == 0 && words[1].eon == 0x2,
              "second word: CKEB rise of period 4 is eon bit 1 of the next word");
    }
}

void test_channel_file() {
    std::puts("test_model: channel file");
    ChannelResponse response;
    std::string error;
    check(read_impulse_file("tests/cases/model_impulse_good.txt", response, error), "good impulse file: " + error);
    near(response.dt_ps, 2.0, 1e-9, "sample interval");
    check(response.impulse.size() == 32, "sample count");
    check(!read_impulse_file("tests/cases/model_impulse_garbled.txt", response, error), "garbled impulse file fails");
    check(!read_impulse_file("tests/cases/no_such_impulse.txt", response, error), "missing impulse file fails");
}

void test_eye_centre() {
    std::puts("test_model: eye centre of a flat channel");
    ModelParams params = good_params();
    params.ctle_zero_hz = {1e9};
    params.ctle_pole_hz = {1e9};
    StepResponse step(through_channel(0.5), params);
    near(step.final_value(), 0.5, 1e-9, "step settles at the channel's gain");
    near(step.at(20.0), 0.25, 1e-3, "half way up the 40 ps edge");

    // The pulse is open from half way up its rise to half way down its fall
    EyeCentre eye = find_eye_centre(step, 500.0, kTxLevelVolts);
    near(eye.centre_ps, 270.0, 1.5, "eye centre");
    near(eye.width_ps, 500.0, 3.0, "eye width");
    near(eye.height_v, 0.8, 1e-3, "eye height");

    // A slower edge moves the centre later by half the added rise
    ChannelResponse slow;
    slow.dt_ps = 1.0;
    slow.impulse.assign(200, 0.0);
    for (int k = 0; k < 100; ++k) slow.impulse[k] = 0.5 / 100;
    EyeCentre later = find_eye_centre(StepResponse(slow, params), 500.0, kTxLevelVolts);
    near(later.centre_ps - eye.centre_ps, 50.0, 2.0, "centre of a 100 ps ramp channel");
}

void test_frontend() {
    std::puts("test_model: front end");
    check(jfe_open(kGood, "pattern=prbs9") == nullptr && contains(jfe_last_error(), "pattern"), "bad pattern fails");
    check(jfe_open(kGood, "speed=3") == nullptr && contains(jfe_last_error(), "unknown"), "unknown option fails");
    check(jfe_open(kGood, "ppm") == nullptr, "option without a value fails");
    check(jfe_open(kGarbled, "") == nullptr, "garbled parameter file fails");
    check(jfe_open(nullptr, "") == nullptr, "no parameter file fails");

    // The first data samples land on the eye centre, or a tenth of a UI late
    for (double offset : {0.0, 0.1, -0.1}) {
        std::string options = "noise=0;centre_code=0;clock_offset_ui=" + std::to_string(offset);
        jfe_link* link = jfe_open(kGood, options.c_str());
        check(link != nullptr, std::string("open: ") + jfe_last_error());
        if (!link) continue;
        int den, don, een, eon;
        Bus bus = bus_for_code(0);
        jfe_cycle(link, bus.dg, bus.dm, bus.eg, bus.em, &den, &don, &een, &eon);
        jfe_cycle(link, bus.dg, bus.dm, bus.eg, bus.em, &den, &don, &een, &eon);
        // CKDB rises 20 ps early, so odd bits sample 0.04 UI early and the mean is 0.02 UI early
        near(jfe_phase_error_ui(link), offset - 0.02, 0.005, "phase error with offset " + std::to_string(offset));
        check(jfe_bits_sent(link) == 8, "eight data bits in one word");
        check(jfe_cycle(link, 5, 5, 5, 5, &den, &don, &een, &eon) == -1 && contains(jfe_last_error(), "invalid"),
              "invalid bus fails");
        jfe_close(link);
    }

    // Closed loop on the through channel at 300 ppm: the clock is pulled into the eye
    // from a start 0.4 UI off, and every error comes before the pull-in ends
    jfe_link* link = jfe_open(kGood, "noise=0;ppm=300;centre_code=9.5");
    check(link != nullptr, "open for the loop");
    if (link) {
        const long cycles = 4000;
        std::vector<double> even(cycles), odd(cycles);
        check(jfe_run_loop(link, cycles, even.data(), odd.data()) == 0, "loop runs");
        near(even[1], 0.39, 0.02, "start 0.4 UI late");
        double worst = 0;
        for (long k = cycles / 2; k < cycles; ++k) worst = std::max(worst, std::fabs(even[k]));
        check(worst < 0.3, "locked phase error within 0.3 UI: " + std::to_string(worst));
        check(jfe_bit_errors(link) <= 8 * 200, "no errors after 200 cycles: " + std::to_string(jfe_bit_errors(link)));
        check(jfe_bits_sent(link) == 8 * (cycles - 1), "bits scored");
        jfe_close(link);
    }

    // An injected error is counted
    for (const char* inject : {"", ";inject=130"}) {
        std::string options = std::string("noise=0;centre_code=0") + inject;
        jfe_link* quiet = jfe_open(kGood, options.c_str());
        int den, don, een, eon;
        Bus bus = bus_for_code(0);
        for (int k = 0; k < 40; ++k) jfe_cycle(quiet, bus.dg, bus.dm, bus.eg, bus.em, &den, &don, &een, &eon);
        check(jfe_bit_errors(quiet) == (*inject ? 1 : 0), std::string("errors with '") + inject + "'");
        jfe_close(quiet);
    }
}

std::string params_string(const char* path) { return std::string("(jerphi (params_file \"") + path + "\") (noise 0))"; }

void test_ami() {
    std::puts("test_model: AMI entry points");
    std::vector<double> impulse(512, 0.0);
    impulse[0] = 1.0;
    void* handle = nullptr;
    char* out = nullptr;
    char* message = nullptr;

    // Garbled and missing parameter strings give a message, never a handle
    std::string garbled = "(jerphi (params_file \"x.txt\"";
    check(AMI_Init(impulse.data(), 512, 0, 1e-12, 500e-12, &garbled[0], &out, &handle, &message) == 0 &&
              handle == nullptr && contains(message, "garbled"),
          "garbled parameter string fails");
    check(AMI_Init(impulse.data(), 512, 0, 1e-12, 500e-12, nullptr, &out, &handle, &message) == 0 &&
              contains(message, "no AMI parameter string"),
          "missing parameter string fails");
    std::string missing = params_string("tests/cases/no_such_file.txt");
    check(AMI_Init(impulse.data(), 512, 0, 1e-12, 500e-12, &missing[0], &out, &handle, &message) == 0 &&
              contains(message, "cannot read"),
          "missing parameter file fails");
    std::string unknown = "(jerphi (params_file \"x\") (gain 2))";
    check(AMI_Init(impulse.data(), 512, 0, 1e-12, 500e-12, &unknown[0], &out, &handle, &message) == 0 &&
              contains(message, "unknown"),
          "unknown parameter fails");
    std::string nokit = std::string("(jerphi (corner nokit) (params_file \"") + kGood + "\"))";
    check(AMI_Init(impulse.data(), 512, 0, 1e-12, 500e-12, &nokit[0], &out, &handle, &message) == 0 &&
              handle == nullptr && contains(message, "unknown corner nokit"),
          "unknown corner fails");
    std::string other_corner = std::string("(jerphi (corner ss) (params_file \"") + kGood + "\"))";
    check(AMI_Init(impulse.data(), 512, 0, 1e-12, 500e-12, &other_corner[0], &out, &handle, &message) == 0 &&
              handle == nullptr && contains(message, "is for corner test, not ss"),
          "parameter file of another corner fails");
    std::string bad_file = params_string(kGarbled);
    check(AMI_Init(impulse.data(), 512, 0, 1e-12, 500e-12, &bad_file[0], &out, &handle, &message) == 0,
          "garbled parameter file fails");

    // Good Init equalises the impulse
    std::string good = params_string(kGood);
    check(AMI_Init(impulse.data(), 512, 0, 1e-12, 500e-12, &good[0], &out, &handle, &message) == 1 && handle,
          "good Init");
    double sum = 0;
    for (double x : impulse) sum += x;
    check(impulse[1] != 0.0, "equalised impulse has a tail");
    near(sum, 1.0, 0.05, "equalised impulse sums to the DC gain");

    // Clock times: sampling instant less half a UI, even from CKD's rise, odd from CKDB's
    const long size = 20000;
    std::vector<double> wave(size, 0.1), clocks(size / 500 + 16, 0.0);
    check(AMI_GetWave(wave.data(), size, clocks.data(), &out, handle) == 1, "GetWave runs");
    near(clocks[0], (700 + 20 - 250) * 1e-12, 1e-15, "even bit clock time");
    near(clocks[1], (700 + 500 - 20 + 20 - 250) * 1e-12, 1e-15, "odd bit clock time, CKDB 20 ps early");
    near(clocks[2], (1700 + 20 - 250) * 1e-12, 1e-15, "next even bit");
    long count = 0;
    while (count < static_cast<long>(clocks.size()) && clocks[count] >= 0) ++count;
    check(count >= 36 && count <= 41, "about one clock time per bit: " + std::to_string(count));
    near(wave[size - 1], 0.1, 1e-6, "the CTLE passes a constant at its DC gain");
    check(AMI_GetWave(wave.data(), size, clocks.data(), &out, handle) == 1 && contains(out, "(jerphi"),
          "second GetWave call");
    check(AMI_Close(handle) == 1, "Close");
}

}  // namespace

int main() {
    test_params();
    test_tree();
    test_ctle();
    test_clock_and_words();
    test_channel_file();
    test_eye_centre();
    test_frontend();
    test_ami();
    std::printf("%d passed, %d failed\n", passed, failed);
    return failed ? 1 : 0;
}
