#include "ngspice/cmtypes.h"
#include "ngspice/cosim.h"

namespace {

bool sent = false;

void accept(co_info*, unsigned int, Digital_t*) {}

// Band 15, 45 fine cells and the dithered cell from the first step on, whatever the inputs, so a preset
// run around this library is an open loop of known drift. ct[k] is output 63 - k and fc[k] 199 - k.
void step(co_info* info)
{
    if (sent)
        return;
    sent = true;
    Digital_t one{ONE, STRONG};
    for (unsigned ct = 0; ct < 15; ++ct)
        info->out_fn(info, 63 - ct, &one);
    for (unsigned fc = 0; fc < 45; ++fc)
        info->out_fn(info, 199 - fc, &one);
    info->out_fn(info, 32, &one);
}

}  // namespace

extern "C" void Cosim_setup(co_info* info)
{
    info->in_count = 8;
    info->out_count = 200;
    info->inout_count = 0;
    info->step = step;
    info->in_fn = accept;
    info->method = After_input;
}
