#include <memory>

#include "Vcalibration_tb.h"
#include "verilated.h"

// The clock is driven from here rather than by a delay in the testbench, because Verilator's
// timing scheduler took about half of the run time.
int main(int argc, char** argv) {
    auto context = std::make_unique<VerilatedContext>();
    context->commandArgs(argc, argv);
    auto bench = std::make_unique<Vcalibration_tb>(context.get());

    bench->clk = 0;
    bench->eval();
    while (!context->gotFinish()) {
        context->timeInc(25000);
        bench->clk = !bench->clk;
        bench->eval();
    }

    bench->final();
    return context->gotFinish() ? 0 : 1;
}
