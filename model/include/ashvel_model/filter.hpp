#pragma once

#include "ashvel_model/params.hpp"

#include <array>
#include <cmath>
#include <complex>

namespace ashvel_model {

struct FilterState {
    double vc1 = 0, vcp = 0, vctrl = 0;
};

// Node currents (vc1, vcp, vctrl) held over one interval: a constant part and Re(ripple exp(j omega t))
struct FilterDrive {
    std::array<double, 3> current_a{};
    std::array<std::complex<double>, 3> ripple_a{};
    double omega = 0;
    bool preset = false;
    double preset_v = 0;
};

// Node voltages from the start of one interval, exact for its drive. Every mode is a sum of a decaying
// exponential, a ramp (the zero mode alone), a constant and the ripple's own steady sinusoid.
class FilterSegment {
public:
    double vctrl(double s) const;
    FilterState state(double s) const;
    double fastest_rate() const;  // 1/s

    // Sum of weight law(vctrl) over the three Gauss-Legendre nodes of each of `pieces` equal parts of
    // [0, s], times the part's length. The exponentials step from node to node.
    template <class Law>
    double integrate(double s, int pieces, Law law) const;

private:
    friend class Filter;
    void combine();

    std::array<double, 3> lambda_{}, decay_{}, constant_{}, ramp_{};
    std::array<std::complex<double>, 3> ripple_{};
    std::array<std::array<double, 3>, 3> to_nodes_{};
    double omega_ = 0;
    bool rippled_ = false;

    // vctrl alone, constant + ramp s + sum of decays + the ripple
    double vctrl_constant_ = 0, vctrl_ramp_ = 0;
    std::array<double, 3> vctrl_decay_{};
    std::complex<double> vctrl_ripple_{};
};

template <class Law>
double FilterSegment::integrate(double s, int pieces, Law law) const
{
    constexpr double offset = 0.3872983346207417;  // sqrt(3/5) / 2
    constexpr double centre_weight = 4.0 / 9.0, side_weight = 5.0 / 18.0;
    const double h = s / pieces;
    std::array<double, 3> middle{}, step{}, side{}, back{};
    for (int k = 0; k < 3; ++k) {
        if (lambda_[k] == 0)
            continue;
        middle[k] = vctrl_decay_[k] * std::exp(lambda_[k] * 0.5 * h);
        step[k] = std::exp(lambda_[k] * h);
        side[k] = std::exp(lambda_[k] * offset * h);
        back[k] = 1 / side[k];
    }
    std::complex<double> ripple_middle = 0, ripple_step = 1, ripple_side = 1;
    if (rippled_) {
        ripple_middle = vctrl_ripple_ * std::polar(1.0, omega_ * 0.5 * h);
        ripple_step = std::polar(1.0, omega_ * h);
        ripple_side = std::polar(1.0, omega_ * offset * h);
    }
    double sum = 0;
    for (int piece = 0; piece < pieces; ++piece) {
        const double t = (piece + 0.5) * h;
        double centre = vctrl_constant_ + vctrl_ramp_ * t;
        double before = centre - vctrl_ramp_ * offset * h, after = centre + vctrl_ramp_ * offset * h;
        for (int k = 0; k < 3; ++k) {
            centre += middle[k];
            before += middle[k] * back[k];
            after += middle[k] * side[k];
            middle[k] *= step[k];
        }
        if (rippled_) {
            centre += ripple_middle.real();
            before += (ripple_middle * std::conj(ripple_side)).real();
            after += (ripple_middle * ripple_side).real();
            ripple_middle *= ripple_step;
        }
        sum += centre_weight * law(centre) + side_weight * (law(before) + law(after));
    }
    return sum * h;
}

// Third-order loop filter: R1 from vcp to vc1, C1 on vc1, C2 on vcp, R2 from vcp to vctrl, C3 on
// vctrl. The preset adds a conductance C/tau from vc1 and from vcp to its voltage.
class Filter {
public:
    Filter(double r1_ohm, double c1_f, double c2_f, double r2_ohm, double c3_f, double preset_tau_s);
    explicit Filter(const Params& params);

    FilterSegment segment(const FilterState& start, double t0, const FilterDrive& drive) const;
    FilterState advance(const FilterState& start, double t0, double dt, const FilterDrive& drive) const;

    double total_charge(const FilterState& state) const;
    double r1() const { return r1_; }
    double r2() const { return r2_; }
    double c1() const { return c_[0]; }
    double c2() const { return c_[1]; }
    double c3() const { return c_[2]; }
    double preset_tau() const { return preset_tau_; }

private:
    // Modes of C^-1/2 G C^-1/2, with x = to_nodes z and z = from_nodes x
    struct Modes {
        std::array<double, 3> lambda{};
        std::array<std::array<double, 3>, 3> to_nodes{}, from_nodes{}, from_currents{};
    };
    Modes modes(bool preset) const;

    double r1_, r2_, preset_tau_;
    std::array<double, 3> c_;
    Modes free_, preset_;
};

}  // namespace ashvel_model
