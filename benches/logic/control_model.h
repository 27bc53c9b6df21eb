// Reference model of doubler_ctrl

#pragma once

#include <algorithm>

struct ControlOutputs {
    bool cmp_clk = false;
    bool pull_up = false;
    bool pull_down = false;
    int step = 0;

    bool operator==(const ControlOutputs &other) const {
        return cmp_clk == other.cmp_clk && pull_up == other.pull_up &&
               pull_down == other.pull_down && step == other.step;
    }
};

// What one decision did, for the coverage counts of the bench
struct DecisionEvent {
    bool taken = false;
    bool resolved = false;
    bool both_high = false;
    bool first = false;
    bool reversal = false;
    bool raised = false;
    int code_before = 0;
    int code_after = 0;
};

// The model works in whole ring periods. period 0 is the one with cmp_clk high, and the
// comparator is read at the rising edge that ends it. The step code changes at that edge,
// and the pulse fills period 2.
class ControlModel {
public:
    static constexpr int code_max = 5;
    static constexpr int periods = 5;

    ControlModel(int run_first, int run_next) : run_first_(run_first), run_next_(run_next) {
        assert_reset();
    }

    // Assert reset asynchronously
    void assert_reset() {
        released_edges_ = 0;
        clear_core();
    }

    // Advance to the next rising edge of the ring clock
    DecisionEvent rising_edge(bool rst_n, bool cmp_p, bool cmp_n) {
        DecisionEvent event;
        if (!rst_n) {
            assert_reset();
            return event;
        }

        // Hold the core in reset for two edges after release
        if (released_edges_ < 2) {
            ++released_edges_;
            return event;
        }

        const int period_before = period_;
        const bool pending_before = pending_;
        const bool up_before = last_up_;

        if (period_before == 0)
            event = decide(cmp_p, cmp_n);

        pull_up_ = period_before == 1 && pending_before && up_before;
        pull_down_ = period_before == 1 && pending_before && !up_before;
        period_ = (period_before + 1) % periods;
        return event;
    }

    ControlOutputs outputs() const {
        ControlOutputs out;
        out.cmp_clk = period_ == 0;
        out.pull_up = pull_up_;
        out.pull_down = pull_down_;
        out.step = code_;
        return out;
    }

    bool core_released() const { return released_edges_ >= 2; }
    int period() const { return period_; }
    int code() const { return code_; }
    int run() const { return run_; }

private:
    // The counter leaves reset in period 1, so cmp_clk first rises at the fourth edge.
    void clear_core() {
        period_ = 1;
        code_ = 0;
        run_ = 0;
        have_direction_ = false;
        last_up_ = false;
        pending_ = false;
        pull_up_ = false;
        pull_down_ = false;
    }

    DecisionEvent decide(bool cmp_p, bool cmp_n) {
        DecisionEvent event;
        event.taken = true;
        event.resolved = cmp_p != cmp_n;
        event.both_high = cmp_p && cmp_n;
        event.code_before = code_;
        pending_ = event.resolved;

        if (event.resolved) {
            const bool up = cmp_p;
            if (!have_direction_) {
                event.first = true;
                code_ = code_max;
                run_ = 1;
            } else if (up != last_up_) {
                event.reversal = true;
                code_ = std::max(code_ - 1, 0);
                run_ = 1;
            } else {
                ++run_;
                const int limit = code_ == 0 ? run_first_ : run_next_;
                if (run_ >= limit) {
                    event.raised = true;
                    code_ = std::min(code_ + 1, code_max);
                    run_ = 0;
                }
            }
            have_direction_ = true;
            last_up_ = up;
        }

        event.code_after = code_;
        return event;
    }

    int run_first_;
    int run_next_;
    int released_edges_ = 0;
    int period_ = 1;
    int code_ = 0;
    int run_ = 0;
    bool have_direction_ = false;
    bool last_up_ = false;
    bool pending_ = false;
    bool pull_up_ = false;
    bool pull_down_ = false;
};
