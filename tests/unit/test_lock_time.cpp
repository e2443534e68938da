// Lock time of the Verilated habsp_ctrl in the loop model, against cycle counts worked out by hand

#include "controller.hpp"
#include "params.hpp"
#include "runs.hpp"
#include "checks.hpp"

#include <cmath>
#include <exception>
#include <iostream>
#include <memory>
#include <string>

using namespace model;

namespace {

std::string cases = "tests/cases/model";

std::unique_ptr<Controller> verilated_logic()
{
    if (!have_verilated())
        throw ModelError("built without the Verilated habsp_ctrl, so the lock time cannot be tested");
    return make_verilated();
}

// In lock_time.params band 7 runs at exactly 900 MHz at VMID, and the first DIV edge
// comes 2M periods after a release, so the first ACQUIRE window reads 64 and LOCKWIN
// is high from the first DIV edge.
//
// From the REF edge that enters ACQUIRE (cycle 0):
//   ACQUIRE cycles 0 to 36, the first window closes on cycle 36    37 cycles
//   TRACK, LOCKWIN high for 32 cycles                              32 cycles
//   LOCK rises 69 cycles after the entry, 69 x 20 ns = 1.380 us
// A lost window adds 32 cycles (2.020 us), so 1 ns of tolerance is far inside it.
//
// From the REF edge that takes CTRL.enable:
//   RESET to BIAS 1, BIAS 64, START 32
//   SEARCH: bands 8, 4, 6 and 7 at 72 cycles each, and the choice    289 cycles
//   ACQUIRE 37, TRACK 32
//   LOCK 455 cycles after the enable, 9.100 us
void test_lock_from_acquire()
{
    const Params params = read_params(cases + "/lock_time.params");
    const double period = params.ref_period();
    for (int m : {6, 9}) {
        AcquireSetup setup;
        setup.m = m;
        setup.band = params.band_for_target[m];
        setup.vctrl = vctrl_for_error(params, setup.band, m, 0.0);
        setup.length = 10e-6;
        std::unique_ptr<Controller> logic = verilated_logic();
        const Acquisition run = acquire(params, *logic, setup);
        const std::string what = "lock from ACQUIRE at M = " + std::to_string(m);
        near(run.lock_time, 69 * period, 1e-9, what + " after 69 cycles");
        check(!run.cal_fail, what + " without CAL_FAIL");
        check(run.joins.size() == 1, what + " with one return to the normal gear");
    }
}

void test_cold_start()
{
    const Params params = read_params(cases + "/lock_time.params");
    AcquireSetup setup;
    setup.m = 9;
    setup.length = 20e-6;
    std::unique_ptr<Controller> logic = verilated_logic();
    const Acquisition run = acquire(params, *logic, setup);
    near(run.lock_time, 455 * params.ref_period(), 1e-9, "cold start at M = 9 after 455 cycles");
    check(run.band == 7, "cold start at M = 9 in band 7");
    check(!run.cal_fail, "cold start without CAL_FAIL");
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc > 1)
        cases = argv[1];

    return run_tests({test_lock_from_acquire, test_cold_start});
}
