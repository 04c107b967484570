// ============================================================================
// verilator_shim.cpp  d_cosim shim for ports of any width
// ============================================================================
// ngspice vlnggen takes this file in place of its own shim, whose bit access
// shifts an int and so fails above 32 bits and does not compile above 64.
// Port bits are numbered as in the stock shim: bit 0 of d_cosim's input list
// is the most significant bit of the first Verilog input, and the same holds
// for outputs.

#include <cstdint>
#include <memory>

#include "verilated.h"
#include "Vlng.h"

#include "ngspice/cmtypes.h"
#include "ngspice/cosim.h"

// ---------------------------------------------------------------- bit access
template <typename T>
static inline unsigned get_bit(const T &value, int bit)
{
    return static_cast<unsigned>((static_cast<uint64_t>(value) >> bit) & 1u);
}

template <std::size_t N>
static inline unsigned get_bit(const VlWide<N> &value, int bit)
{
    return (value.at(bit / 32) >> (bit % 32)) & 1u;
}

template <typename T>
static inline void set_bit(T &value, int bit, unsigned state)
{
    const uint64_t mask = uint64_t{1} << bit;
    uint64_t word = static_cast<uint64_t>(value);
    word = state ? (word | mask) : (word & ~mask);
    value = static_cast<T>(word);
}

template <std::size_t N>
static inline void set_bit(VlWide<N> &value, int bit, unsigned state)
{
    const EData mask = EData{1} << (bit % 32);
    EData &word = value.at(bit / 32);
    word = state ? (word | mask) : (word & ~mask);
}

// ---------------------------------------------------------------- port counts
#define VL_DATA(size, name, msb, lsb, ...) + (msb) - (lsb) + 1
static const unsigned int output_bits = 0
#include "outputs.h"
    ;
static const unsigned int inout_bits = 0
#include "inouts.h"
    ;
static const unsigned int input_bits = 0
#include "inputs.h"
    ;
#undef VL_DATA

// Each instance keeps its own model and last outputs, so one deck can hold several
struct Handle {
    std::unique_ptr<VerilatedContext> context;
    std::unique_ptr<Vlng>             model;
    unsigned char                     previous[output_bits + inout_bits + 1] = {};
};

// ---------------------------------------------------------------- input
#define VL_DATA(size, name, msb, lsb, ...)                        \
    if (index < static_cast<unsigned>((msb) - (lsb) + 1)) {       \
        set_bit(top->name, (msb) - static_cast<int>(index), val); \
        return;                                                   \
    }                                                             \
    index -= (msb) - (lsb) + 1;

static void accept_input(struct co_info *info, unsigned int index, Digital_t *value)
{
    Vlng *top = static_cast<Handle *>(info->handle)->model.get();

    // Verilator is two-state, so an unknown input keeps its last value
    if (value->state == UNKNOWN)
        return;
    const unsigned val = (value->state == ONE) ? 1u : 0u;

#include "inputs.h"
#include "inouts.h"
}
#undef VL_DATA

// ---------------------------------------------------------------- step
#define VL_DATA(size, name, msb, lsb, ...)                         \
    for (int bit = (msb); bit >= (lsb); --bit, ++index) {          \
        const unsigned char state = get_bit(top->name, bit);       \
        if (state != handle->previous[index]) {                    \
            handle->previous[index] = state;                       \
            out.state = state ? ONE : ZERO;                        \
            (*info->out_fn)(info, index, &out);                    \
        }                                                          \
    }

static void step(struct co_info *info)
{
    Handle   *handle = static_cast<Handle *>(info->handle);
    Vlng     *top = handle->model.get();
    Digital_t out = {ZERO, STRONG};
    unsigned  index = 0;

    top->eval();

#include "outputs.h"
#include "inouts.h"
}
#undef VL_DATA

static void cleanup(struct co_info *info)
{
    Handle *handle = static_cast<Handle *>(info->handle);
    if (handle) {
        handle->model->final();
        delete handle;
        info->handle = nullptr;
    }
}

// ---------------------------------------------------------------- set-up
extern "C" void Cosim_setup(struct co_info *info)
{
    Handle *handle = new Handle;
    handle->context.reset(new VerilatedContext);
    handle->model.reset(new Vlng{handle->context.get()});

    info->handle      = handle;
    info->step        = step;
    info->cleanup     = cleanup;
    info->in_fn       = accept_input;
    info->in_count    = input_bits;
    info->out_count   = output_bits;
    info->inout_count = inout_bits;
    info->method      = After_input;
}
