// ngspice's own shim reads ports through 32-bit masks and rejects the word count
// that Verilator writes for ports wider than 64 bits, so the controller's 81-bit
// output vector needs this one. vlnggen compiles it in place of the stock file
// and keeps the stock numbering: element 0 of a d_cosim vector is the port's msb.

#include <cstdint>
#include <memory>
#include <vector>

#include "verilated.h"
#include "Vlng.h"

#include "ngspice/cmtypes.h"
#include "ngspice/cosim.h"

namespace {

struct Session {
  std::unique_ptr<VerilatedContext> context;
  std::unique_ptr<Vlng> model;
  std::vector<unsigned char> previous;
};

template <typename Word>
bool read_bit(const Word &value, unsigned position) {
  return (static_cast<uint64_t>(value) >> position) & 1u;
}

template <std::size_t Words>
bool read_bit(const VlWide<Words> &value, unsigned position) {
  return (value.at(position / 32) >> (position % 32)) & 1u;
}

template <typename Word>
void write_bit(Word &value, unsigned position, bool bit) {
  const uint64_t mask = uint64_t{1} << position;
  const uint64_t word = static_cast<uint64_t>(value);
  value = static_cast<Word>(bit ? word | mask : word & ~mask);
}

template <std::size_t Words>
void write_bit(VlWide<Words> &value, unsigned position, bool bit) {
  const EData mask = EData{1} << (position % 32);
  EData &word = value.at(position / 32);
  word = bit ? word | mask : word & ~mask;
}

// port widths as vlnggen lists them, inputs first, then outputs and inouts
#define VL_DATA(size, name, msb, lsb, ...) +((msb) - (lsb) + 1)
constexpr unsigned input_bits = 0
#include "inputs.h"
    ;
constexpr unsigned output_bits = 0
#include "outputs.h"
    ;
constexpr unsigned inout_bits = 0
#include "inouts.h"
    ;
#undef VL_DATA

void accept_input(co_info *info, unsigned index, Digital_t *value) {
  Session *session = static_cast<Session *>(info->handle);
  Vlng *model = session->model.get();

  // Verilator is two-state, so an unknown input keeps the last level
  if (value->state == UNKNOWN)
    return;
  const bool bit = value->state == ONE;

#define VL_DATA(size, name, msb, lsb, ...)                              \
  if (index < (msb) - (lsb) + 1u) {                                     \
    write_bit(model->name, (msb) - (lsb) - index, bit);                 \
    return;                                                             \
  }                                                                     \
  index -= (msb) - (lsb) + 1u;
#include "inputs.h"

  unsigned slot = output_bits;
#undef VL_DATA
#define VL_DATA(size, name, msb, lsb, ...)                              \
  if (index < (msb) - (lsb) + 1u) {                                     \
    write_bit(model->name, (msb) - (lsb) - index, bit);                 \
    session->previous[slot + index] = bit;                              \
    return;                                                             \
  }                                                                     \
  index -= (msb) - (lsb) + 1u;                                          \
  slot += (msb) - (lsb) + 1u;
#include "inouts.h"
#undef VL_DATA
}

void step(co_info *info) {
  Session *session = static_cast<Session *>(info->handle);
  Vlng *model = session->model.get();
  Digital_t level = {ZERO, STRONG};
  unsigned slot = 0;

  model->eval();

  // report changed bits, msb of each port first
#define VL_DATA(size, name, msb, lsb, ...)                              \
  for (unsigned offset = 0; offset < (msb) - (lsb) + 1u; ++offset) {    \
    const unsigned char bit = read_bit(model->name, (msb) - (lsb) - offset); \
    if (bit != session->previous[slot]) {                               \
      session->previous[slot] = bit;                                    \
      level.state = bit ? ONE : ZERO;                                   \
      info->out_fn(info, slot, &level);                                 \
    }                                                                   \
    ++slot;                                                             \
  }
#include "outputs.h"
#include "inouts.h"
#undef VL_DATA
}

void cleanup(co_info *info) {
  delete static_cast<Session *>(info->handle);
  info->handle = nullptr;
}

}  // namespace

extern "C" void Cosim_setup(co_info *info) {
  Session *session = new Session;
  session->context = std::make_unique<VerilatedContext>();
  session->model = std::make_unique<Vlng>(session->context.get());
  session->previous.assign(output_bits + inout_bits, 0);

  info->handle = session;
  info->step = step;
  info->in_fn = accept_input;
  info->cleanup = cleanup;
  info->in_count = input_bits;
  info->out_count = output_bits;
  info->inout_count = inout_bits;

  // Verilator only evaluates on a call, so step must follow every input
  info->method = After_input;
}
