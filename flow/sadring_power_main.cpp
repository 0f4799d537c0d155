// Runs sadring_power_top with the routed netlist as a second model, and writes the netlist's VCD

#include "Vsadring_power_top.h"
#include "Vsadring_power_top__Dpi.h"
#include "Vsadring_routed.h"
#include "verilated.h"
#include "verilated_vcd_c.h"

#include <cstdio>

namespace {

Vsadring_routed *routed = nullptr;
bool evaluated = false;

}

// The stand-in calls this whenever an input of the logic changes, within the same time slot.
void sadring_routed_eval(svBit ckl, svBit rst_n, long long q, svBit sgn, svBit up, svBit dn, svBit upd,
                         svBit fb, svBit psel, svBit penable, svBit pwrite, int paddr, int pwdata, int *code,
                         int *band, int *divider, svBit *sync, svBit *bias_en, svBit *ldo_en, svBit *lock,
                         int *state, int *prdata, svBit *pready)
{
    routed->ckl = ckl;
    routed->rst_n = rst_n;
    routed->q = static_cast<uint64_t>(q) & ((1ULL << 56) - 1);
    routed->sgn = sgn;
    routed->up = up;
    routed->dn = dn;
    routed->upd = upd;
    routed->fb = fb;
    routed->psel = psel;
    routed->penable = penable;
    routed->pwrite = pwrite;
    routed->paddr = static_cast<uint8_t>(paddr);
    routed->pwdata = static_cast<uint32_t>(pwdata);
    routed->eval();
    evaluated = true;

    *code = routed->d;
    *band = routed->b;
    *divider = routed->p;
    *sync = routed->sync;
    *bias_en = routed->bias_en;
    *ldo_en = routed->ldo_en;
    *lock = routed->lock;
    *state = routed->state;
    *prdata = static_cast<int>(routed->prdata);
    *pready = routed->pready;
}

int main(int argc, char **argv)
{
    if (argc != 2) {
        std::fprintf(stderr, "usage: %s VCD\n", argv[0]);
        return 2;
    }

    VerilatedContext context;
    context.traceEverOn(true);
    Vsadring_routed netlist(&context, "TOP");
    routed = &netlist;
    Vsadring_power_top top(&context, "bench");
    VerilatedVcdC vcd;
    netlist.trace(&vcd, 99);
    vcd.open(argv[1]);

    // one dump at the end of every time slot in which the netlist was evaluated
    netlist.eval();
    top.eval();
    vcd.dump(context.time());
    uint64_t dumped_at = context.time();
    evaluated = false;
    while (!context.gotFinish()) {
        if (!top.eventsPending()) {
            std::fprintf(stderr, "workload: no events pending at %llu\n",
                         static_cast<unsigned long long>(context.time()));
            return 1;
        }
        context.time(top.nextTimeSlot());
        top.eval();
        if (evaluated) {
            vcd.dump(context.time());
            dumped_at = context.time();
            evaluated = false;
        }
    }

    // the VCD ends at the end of the run, which the activity's time base needs
    if (context.time() > dumped_at) vcd.dump(context.time());
    top.final();
    netlist.final();
    vcd.close();

    if (context.gotError() || !top.complete) {
        std::fprintf(stderr, "workload: the run stopped before its end\n");
        return 1;
    }
    std::printf("workload end: reached\n");
    return 0;
}
