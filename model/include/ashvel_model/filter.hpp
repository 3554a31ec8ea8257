#pragma once

#include "ashvel_model/params.hpp"

#include <array>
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

private:
    friend class Filter;
    std::array<double, 3> lambda_{}, decay_{}, constant_{}, ramp_{};
    std::array<std::complex<double>, 3> ripple_{};
    std::array<std::array<double, 3>, 3> to_nodes_{};
    double omega_ = 0;
    bool rippled_ = false;
};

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
