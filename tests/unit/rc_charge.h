// ---------------------------------------------------------------------------
// rc_charge.h  ramp response of the ideal fixtures' enable RC
// ---------------------------------------------------------------------------
#pragma once

#include <cmath>

namespace nodelle::probe {

constexpr double rc_tau = 10001 * 10e-15;    // 10 kohm and the 1 ohm switch into 10 fF

// n / vdd for a ramp of `ramp` s into the RC, u after the ramp starts
inline double charge(double u, double ramp)
{
    if (u <= 0.0)
        return 0.0;
    if (u <= ramp)
        return (u - rc_tau * (1.0 - std::exp(-u / rc_tau))) / ramp;
    return 1.0 - rc_tau / ramp * std::expm1(ramp / rc_tau) * std::exp(-u / rc_tau);
}

// u at which charge(u) reaches share
inline double solve(double share, double ramp)
{
    double low = 0.0;
    double high = ramp + 40.0 * rc_tau;
    for (int step = 0; step < 200; ++step) {
        const double middle = 0.5 * (low + high);
        (charge(middle, ramp) < share ? low : high) = middle;
    }
    return 0.5 * (low + high);
}

}  // namespace nodelle::probe
