#include "ngspice/cmtypes.h"
#include "ngspice/cosim.h"

namespace {

bool sent = false;

void accept(co_info*, unsigned int, Digital_t*) {}

// Band 15 and fine code 369 from the first step on, whatever the inputs, so a preset run around
// this library is an open loop of known drift.
void step(co_info* info)
{
    if (sent)
        return;
    sent = true;
    Digital_t one{ONE, STRONG};
    for (unsigned ct = 0; ct < 15; ++ct)
        info->out_fn(info, 63 - ct, &one);
    for (unsigned ft = 0; ft < 5; ++ft)
        info->out_fn(info, 87 - ft, &one);
    const unsigned fine_low[] = {0, 4, 5};  // 49
    for (unsigned fl : fine_low)
        info->out_fn(info, 93 - fl, &one);
}

}  // namespace

extern "C" void Cosim_setup(co_info* info)
{
    info->in_count = 8;
    info->out_count = 94;
    info->inout_count = 0;
    info->step = step;
    info->in_fn = accept;
    info->method = After_input;
}
