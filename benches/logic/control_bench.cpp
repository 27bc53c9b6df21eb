// Self-checking bench of doubler_ctrl

#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <random>
#include <string>
#include <vector>

#include "Vdoubler_ctrl.h"
#include "control_model.h"
#include "verilated.h"

#ifndef RUN_FIRST
#error "RUN_FIRST must be passed from rtl/doubler_ctrl.sv"
#endif
#ifndef RUN_NEXT
#error "RUN_NEXT must be passed from rtl/doubler_ctrl.sv"
#endif

namespace {

enum class Symbol { up, down, none_low, none_high };

const char *symbol_name(Symbol symbol) {
    switch (symbol) {
    case Symbol::up: return "U";
    case Symbol::down: return "D";
    case Symbol::none_low: return "0";
    case Symbol::none_high: return "1";
    }
    return "?";
}

// Integrating stand-in for VCTR and the comparator
// A pulse moves VCTR by 2^code units. The comparator asks for pull_up while VCTR is below the
// target, as seen lag decisions ago.
struct Plant {
    long vctr = 0;
    long target = 0;
    int lag = 0;
    std::vector<long> history;

    void apply(const ControlOutputs &out) {
        if (out.pull_up) vctr += 1L << out.step;
        if (out.pull_down) vctr -= 1L << out.step;
    }

    Symbol compare() {
        history.push_back(vctr);
        const size_t back = std::min<size_t>(lag, history.size() - 1);
        const long seen = history[history.size() - 1 - back];
        return seen < target ? Symbol::up : Symbol::down;
    }
};

class Bench {
public:
    explicit Bench(uint32_t seed) : random_(seed), model_(RUN_FIRST, RUN_NEXT) {
        dut_.clk = 0;
        dut_.rst_n = 1;
        dut_.cmp_p = 0;
        dut_.cmp_n = 0;
        dut_.eval();
    }

    int failures() const { return failures_; }
    long periods() const { return periods_; }
    long decisions() const { return decisions_; }

    // Assert reset in the low half of the period and release it two periods later
    void reset() {
        assert_reset();
        run_periods(2);
        release_reset();
    }

    // Assert or release reset at once, in whichever half of the period the clock is
    void assert_reset() {
        const ControlOutputs before = model_.outputs();
        if (before.pull_up || before.pull_down) ++reset_in_pulse_;
        dut_.rst_n = 0;
        dut_.eval();
        model_.assert_reset();
        check("reset asserted");
    }

    void release_reset() {
        if (dut_.clk) ++release_high_;
        else ++release_low_;
        dut_.rst_n = 1;
        dut_.eval();
        check("reset released");
    }

    // Enter the high half of the next period, or return to the low half
    void enter_high_half() {
        drive(Symbol::none_low);
        rise();
    }

    void enter_low_half() { fall(); }

    // Run whole periods, reading none_low at every decision edge
    void run_periods(int count) {
        for (int index = 0; index < count; ++index) {
            drive(Symbol::none_low);
            rise();
            fall();
        }
    }

    // Run until the next decision edge has read the symbol
    DecisionEvent decide(Symbol symbol) {
        for (int guard = 0; guard < 16; ++guard) {
            const bool sampled = model_.core_released() && model_.outputs().cmp_clk;
            drive(sampled ? symbol : Symbol::none_low);
            const DecisionEvent event = rise();
            fall();
            if (sampled) return event;
        }
        fail("no decision edge within 16 periods");
        return DecisionEvent();
    }

    DecisionEvent decide_expect(Symbol symbol, int code, const char *test) {
        const DecisionEvent event = decide(symbol);
        if (model_.code() != code) {
            char text[160];
            std::snprintf(text, sizeof text, "%s: decision %s gave code %d, the step rule gives %d",
                          test, symbol_name(symbol), model_.code(), code);
            fail(text);
        }
        return event;
    }

    // Close the loop around the plant for a number of decisions
    void run_plant(Plant &plant, int count, double flip, double unresolved) {
        for (int index = 0; index < count; ++index) {
            Symbol symbol = plant.compare();
            if (uniform() < flip) symbol = symbol == Symbol::up ? Symbol::down : Symbol::up;
            if (uniform() < unresolved) symbol = bit() ? Symbol::none_low : Symbol::none_high;
            decide_with_plant(symbol, plant);
        }
    }

    DecisionEvent decide_with_plant(Symbol symbol, Plant &plant) {
        const DecisionEvent event = decide(symbol);

        // Let the pulse of this decision reach the plant before the next comparison
        for (int index = 0; index < 3; ++index) {
            drive(Symbol::none_low);
            rise();
            plant.apply(model_.outputs());
            fall();
        }
        return event;
    }

    uint32_t draw() { return random_(); }
    double uniform() { return (random_() >> 8) * (1.0 / 16777216.0); }
    bool bit() { return random_() & 1U; }

    int coverage_failures() {
        int missing = 0;
        auto need = [&missing](long count, const char *what) {
            std::printf("logic bench: coverage %-40s %ld\n", what, count);
            if (count == 0) {
                std::printf("logic bench: FAIL coverage, %s never happened\n", what);
                ++missing;
            }
        };
        for (int code = 0; code < ControlModel::code_max; ++code) {
            const std::string what = "raise from code " + std::to_string(code);
            need(raised_[code], what.c_str());
        }
        need(raised_[ControlModel::code_max], "run limit reached at code 5");
        for (int code = 0; code <= ControlModel::code_max; ++code) {
            const std::string what = "reversal at code " + std::to_string(code);
            need(reversal_[code], what.c_str());
        }
        for (int code = 0; code <= ControlModel::code_max; ++code) {
            const std::string what = "pulse at code " + std::to_string(code);
            need(pulse_[code], what.c_str());
        }
        need(first_, "first decision after reset");
        need(none_low_, "unresolved, both low");
        need(none_high_, "unresolved, both high");
        need(reset_in_pulse_, "reset asserted during a pulse");
        need(release_high_, "reset released with clk high");
        need(release_low_, "reset released with clk low");
        return missing;
    }

    void fail(const std::string &text) {
        ++failures_;
        if (failures_ <= 20) std::printf("logic bench: FAIL %s\n", text.c_str());
    }

private:
    void drive(Symbol symbol) {
        // Any level is legal away from the decision edge, so drive random ones there
        if (!(model_.core_released() && model_.outputs().cmp_clk) && symbol == Symbol::none_low) {
            dut_.cmp_p = bit();
            dut_.cmp_n = bit();
        } else {
            dut_.cmp_p = symbol == Symbol::up || symbol == Symbol::none_high;
            dut_.cmp_n = symbol == Symbol::down || symbol == Symbol::none_high;
        }
        dut_.eval();
        check("inputs changed");
    }

    DecisionEvent rise() {
        dut_.clk = 1;
        dut_.eval();
        const DecisionEvent event = model_.rising_edge(dut_.rst_n, dut_.cmp_p, dut_.cmp_n);
        ++periods_;
        count(event);
        check("rising edge");
        return event;
    }

    void fall() {
        dut_.clk = 0;
        dut_.eval();
        check("falling edge");
    }

    void count(const DecisionEvent &event) {
        const ControlOutputs out = model_.outputs();
        if (out.pull_up || out.pull_down) {
            if (!last_pulse_) ++pulse_[out.step];
        }
        last_pulse_ = out.pull_up || out.pull_down;
        if (!event.taken) return;
        ++decisions_;
        if (event.first) ++first_;
        if (event.reversal) ++reversal_[event.code_before];
        if (event.raised) ++raised_[event.code_before];
        if (!event.resolved) {
            if (event.both_high) ++none_high_;
            else ++none_low_;
        }
    }

    void check(const char *where) {
        ControlOutputs rtl;
        rtl.cmp_clk = dut_.cmp_clk;
        rtl.pull_up = dut_.pull_up;
        rtl.pull_down = dut_.pull_down;
        rtl.step = dut_.step;
        const ControlOutputs want = model_.outputs();
        if (rtl == want) return;
        char text[200];
        std::snprintf(text, sizeof text,
                      "period %ld, %s: cmp_clk %d pull_up %d pull_down %d step %d, "
                      "model %d %d %d %d",
                      periods_, where, rtl.cmp_clk, rtl.pull_up, rtl.pull_down, rtl.step,
                      want.cmp_clk, want.pull_up, want.pull_down, want.step);
        fail(text);
    }

    std::mt19937 random_;
    ControlModel model_;
    Vdoubler_ctrl dut_;
    int failures_ = 0;
    long periods_ = 0;
    long decisions_ = 0;
    bool last_pulse_ = false;
    long raised_[ControlModel::code_max + 1] = {};
    long reversal_[ControlModel::code_max + 1] = {};
    long pulse_[ControlModel::code_max + 1] = {};
    long first_ = 0;
    long none_low_ = 0;
    long none_high_ = 0;
    long reset_in_pulse_ = 0;
    long release_high_ = 0;
    long release_low_ = 0;
};

// Decisions after a reversal at codes 1 to 4 before the code rises again
int next_after_reversal() { return RUN_NEXT > 2 ? RUN_NEXT - 1 : 1; }

// Bring the code down from 5 to the given code, ending on a down decision when down is set
void walk_to_code(Bench &bench, int code, bool end_down, const char *test) {
    bench.reset();
    const int reversals = ControlModel::code_max - code;
    bool up = (reversals % 2 == 0) ? !end_down : end_down;
    bench.decide_expect(up ? Symbol::up : Symbol::down, ControlModel::code_max, test);
    for (int index = 1; index <= reversals; ++index) {
        up = !up;
        bench.decide_expect(up ? Symbol::up : Symbol::down, ControlModel::code_max - index, test);
    }
}

// Report whether the search from reset settles at code 0
// Whether it does depends on RUN_FIRST and RUN_NEXT, which the loop model sets, so the bench
// prints the outcome and counts only mismatches against the model.
void test_search(Bench &bench) {
    for (long target : {700L, 37L, 1500L, 5L}) {
        bench.reset();
        Plant plant;
        plant.target = target;
        int settled = -1;
        int lowest = ControlModel::code_max;
        int highest = 0;
        for (int index = 0; index < 160; ++index) {
            const DecisionEvent event = bench.decide_with_plant(plant.compare(), plant);
            if (event.code_after != 0) settled = -1;
            else if (settled < 0) settled = index + 1;
            if (index >= 120) {
                lowest = std::min(lowest, event.code_after);
                highest = std::max(highest, event.code_after);
            }
        }
        if (settled > 0 && settled <= 120)
            std::printf("logic bench: search from reset to %ld units settled at code 0 after %d "
                        "decisions, VCTR %ld\n", target, settled, plant.vctr);
        else
            std::printf("logic bench: search from reset to %ld units did not settle at code 0 in "
                        "160 decisions, codes %d to %d in the last 40, VCTR %ld\n",
                        target, lowest, highest, plant.vctr);
    }
}

void test_runs(Bench &bench) {
    for (int code = 0; code < ControlModel::code_max; ++code) {
        for (int down = 0; down < 2; ++down) {
            const Symbol way = down ? Symbol::down : Symbol::up;
            walk_to_code(bench, code, down, "runs");

            // The reversal that reached this code counts as the first of the run
            int level = code;
            const int wait = code == 0 ? RUN_FIRST - 1 : next_after_reversal();
            for (int index = 1; index < wait; ++index) bench.decide_expect(way, level, "runs");
            while (level < ControlModel::code_max) {
                ++level;
                bench.decide_expect(way, level, "runs");
                for (int index = 1; index < RUN_NEXT && level < ControlModel::code_max; ++index)
                    bench.decide_expect(way, level, "runs");
            }
            for (int index = 0; index < 3 * RUN_FIRST; ++index)
                bench.decide_expect(way, ControlModel::code_max, "runs");
        }
    }
    std::printf("logic bench: one-way runs from every code to code 5, both ways, done\n");
}

void test_lock_cycle(Bench &bench) {
    walk_to_code(bench, 0, true, "lock cycle");
    for (int length = 1; length < RUN_FIRST; ++length) {
        for (int repeat = 0; repeat < 4; ++repeat) {
            for (int index = 0; index < length; ++index) bench.decide_expect(Symbol::up, 0, "lock cycle");
            for (int index = 0; index < length; ++index) bench.decide_expect(Symbol::down, 0, "lock cycle");
        }
    }
    for (int index = 1; index < RUN_FIRST; ++index) bench.decide_expect(Symbol::up, 0, "lock cycle");
    bench.decide_expect(Symbol::up, 1, "lock cycle");
    std::printf("logic bench: single-unit limit cycles with runs of 1 to %d, done\n", RUN_FIRST - 1);
}

void test_unresolved(Bench &bench) {
    bench.reset();
    bench.decide(Symbol::none_low);
    bench.decide(Symbol::none_high);
    bench.decide_expect(Symbol::down, ControlModel::code_max, "unresolved");
    bench.decide(Symbol::none_high);
    bench.decide_expect(Symbol::up, 4, "unresolved");

    walk_to_code(bench, 0, false, "unresolved");
    for (int index = 1; index < RUN_FIRST - 1; ++index) {
        bench.decide(index % 2 ? Symbol::none_low : Symbol::none_high);
        bench.decide(Symbol::none_high);
        bench.decide_expect(Symbol::up, 0, "unresolved");
    }
    bench.decide(Symbol::none_low);
    bench.decide_expect(Symbol::up, 1, "unresolved");
    std::printf("logic bench: unresolved comparisons inside runs, done\n");
}

void test_saturate(Bench &bench) {
    bench.reset();
    for (int index = 0; index < 5 * RUN_FIRST + 10; ++index)
        bench.decide_expect(Symbol::up, ControlModel::code_max, "saturate");
    bench.decide_expect(Symbol::down, 4, "saturate");
    std::printf("logic bench: run that holds code 5, done\n");
}

void test_reset_in_pulse(Bench &bench) {
    for (int high = 0; high < 2; ++high) {
        for (int release_high = 0; release_high < 2; ++release_high) {
            bench.reset();
            bench.decide_expect(Symbol::up, ControlModel::code_max, "reset in pulse");
            bench.decide_expect(release_high ? Symbol::down : Symbol::up,
                                release_high ? 4 : ControlModel::code_max, "reset in pulse");

            // The pulse fills the period after the next rising edge
            bench.enter_high_half();
            if (high) bench.assert_reset();
            bench.enter_low_half();
            if (!high) bench.assert_reset();
            bench.run_periods(1);
            bench.enter_high_half();
            if (release_high) bench.release_reset();
            bench.enter_low_half();
            if (!release_high) bench.release_reset();
            bench.decide_expect(Symbol::down, ControlModel::code_max, "reset in pulse");
            bench.run_periods(5);
        }
    }
    std::printf("logic bench: reset asserted during pulses, done\n");
}

void test_random(Bench &bench, long decisions) {
    bench.reset();
    Plant plant;
    long done = 0;
    long segment = 0;
    while (done < decisions) {
        const int length = 20 + static_cast<int>(bench.draw() % 200);
        const uint32_t kind = bench.draw() % 4;
        if (kind == 0) {
            // Draw independent symbols
            for (int index = 0; index < length; ++index) {
                const uint32_t pick = bench.draw() % 10;
                bench.decide(pick < 4 ? Symbol::up : pick < 8 ? Symbol::down
                             : pick == 8 ? Symbol::none_low : Symbol::none_high);
            }
        } else if (kind == 1) {
            // Draw one-way runs of random length
            int left = length;
            while (left > 0) {
                const Symbol way = bench.bit() ? Symbol::up : Symbol::down;
                const int run = 1 + static_cast<int>(bench.draw() % (2 * RUN_FIRST + 2));
                for (int index = 0; index < run && left > 0; ++index, --left) bench.decide(way);
            }
        } else {
            // Step the plant's target and close the loop
            plant.target += static_cast<long>(bench.draw() % 1201) - 600;
            plant.lag = static_cast<int>(bench.draw() % 3);
            bench.run_plant(plant, length, 0.03, 0.03);
        }
        done += length;

        // Reset now and then, anywhere in the period
        if (bench.draw() % 8 == 0) {
            bench.run_periods(static_cast<int>(bench.draw() % 5));
            const bool assert_high = bench.bit();
            const bool release_high = bench.bit();
            bench.enter_high_half();
            if (assert_high) bench.assert_reset();
            bench.enter_low_half();
            if (!assert_high) bench.assert_reset();
            bench.run_periods(static_cast<int>(bench.draw() % 3));
            bench.enter_high_half();
            if (release_high) bench.release_reset();
            bench.enter_low_half();
            if (!release_high) bench.release_reset();
        }

        ++segment;
        if (segment % 100 == 0)
            std::printf("logic bench: random, %ld of %ld decisions, %d failures so far\n", done,
                        decisions, bench.failures());
    }
}

}  // namespace

int main(int argc, char **argv) {
    Verilated::commandArgs(argc, argv);
    uint32_t seed = 20261223;
    long random_decisions = 100000;
    for (int index = 1; index + 1 < argc; ++index) {
        const std::string name = argv[index];
        if (name == "--seed") seed = static_cast<uint32_t>(std::strtoul(argv[index + 1], nullptr, 10));
        if (name == "--decisions") random_decisions = std::strtol(argv[index + 1], nullptr, 10);
    }
    std::printf("logic bench: RUN_FIRST %d, RUN_NEXT %d, seed %u, %ld random decisions\n",
                RUN_FIRST, RUN_NEXT, seed, random_decisions);

    Bench bench(seed);
    test_search(bench);
    test_runs(bench);
    test_lock_cycle(bench);
    test_unresolved(bench);
    test_saturate(bench);
    test_reset_in_pulse(bench);
    std::printf("logic bench: directed tests done, %ld decisions, %d failures\n", bench.decisions(),
                bench.failures());

    test_random(bench, random_decisions);
    const int missing = bench.coverage_failures();
    const int failures = bench.failures() + missing;
    std::printf("logic bench: %ld periods, %ld decisions compared\n", bench.periods(), bench.decisions());
    std::printf("failures = %d\n", failures);
    return 0;
}
