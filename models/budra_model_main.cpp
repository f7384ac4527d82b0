// Substep strobe of the Budra model, driven here so that no timing scheduler runs.
#include <memory>

#include "Vbudra_model_tb.h"
#include "verilated.h"

int main(int argc, char** argv) {
    const std::unique_ptr<VerilatedContext> context{new VerilatedContext};
    context->commandArgs(argc, argv);
    const std::unique_ptr<Vbudra_model_tb> top{new Vbudra_model_tb{context.get()}};

    // SETTINGS, THEN ONE EVALUATION A SUBSTEP
    top->strobe = 0;
    top->eval();
    while (!context->gotFinish()) {
        context->timeInc(1);
        top->strobe = !top->strobe;
        top->eval();
    }

    top->final();
    return 0;
}
