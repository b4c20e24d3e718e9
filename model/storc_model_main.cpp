// Clock for the model harness under Verilator: CLK 8 MHz, high (ph1) first.
#include <memory>
#include "Vstorc_model_tb.h"
#include "verilated.h"

int main(int argc, char** argv) {
    const auto context = std::make_unique<VerilatedContext>();
    context->commandArgs(argc, argv);
    const auto top = std::make_unique<Vstorc_model_tb>(context.get());
    top->clk = 0;
    top->eval();
    while (!context->gotFinish()) {
        context->timeInc(62500);  // half a clock in ps
        top->clk = !top->clk;
        top->eval();
    }
    top->final();
    return 0;
}
