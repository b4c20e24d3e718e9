// Clock for the controller bench under Verilator: CLK 8 MHz, high (ph1) first.
#include <cstdio>
#include <memory>
#include "Vstorc_ctrl_tb.h"
#include "verilated.h"

int main(int argc, char** argv) {
    // Beyond the bench's own limit: a hang in the bench itself ends the run as a failure
    const uint64_t max_half_clocks = 2ULL * 1000000ULL;
    const auto context = std::make_unique<VerilatedContext>();
    context->commandArgs(argc, argv);
    const auto top = std::make_unique<Vstorc_ctrl_tb>(context.get());
    top->clk = 0;
    top->eval();
    uint64_t half_clocks = 0;
    while (!context->gotFinish()) {
        if (++half_clocks > max_half_clocks) {
            std::fprintf(stderr, "time-out: %llu half clocks\n", (unsigned long long)max_half_clocks);
            return 3;
        }
        context->timeInc(62500);  // half a clock in ps
        top->clk = !top->clk;
        top->eval();
    }
    top->final();
    return 0;
}
