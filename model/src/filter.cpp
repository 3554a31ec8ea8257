#include "ashvel_model/filter.hpp"

#include <algorithm>
#include <cmath>
#include <utility>

namespace ashvel_model {

namespace {

using Matrix = std::array<std::array<double, 3>, 3>;

// Cyclic Jacobi rotations on a symmetric 3x3 matrix. Columns of vectors are the eigenvectors.
void jacobi(Matrix a, std::array<double, 3>& values, Matrix& vectors)
{
    vectors = {{{1, 0, 0}, {0, 1, 0}, {0, 0, 1}}};
    for (int sweep = 0; sweep < 50; ++sweep) {
        const double off = a[0][1] * a[0][1] + a[0][2] * a[0][2] + a[1][2] * a[1][2];
        const double diagonal = a[0][0] * a[0][0] + a[1][1] * a[1][1] + a[2][2] * a[2][2];
        if (off <= 1e-34 * diagonal)
            break;
        for (int p = 0; p < 2; ++p)
            for (int q = p + 1; q < 3; ++q) {
                if (a[p][q] == 0)
                    continue;
                const double theta = (a[q][q] - a[p][p]) / (2 * a[p][q]);
                const double t = (theta >= 0 ? 1 : -1) / (std::fabs(theta) + std::sqrt(theta * theta + 1));
                const double c = 1 / std::sqrt(t * t + 1), s = t * c;
                for (int k = 0; k < 3; ++k) {
                    const double akp = a[k][p], akq = a[k][q];
                    a[k][p] = c * akp - s * akq;
                    a[k][q] = s * akp + c * akq;
                }
                for (int k = 0; k < 3; ++k) {
                    const double apk = a[p][k], aqk = a[q][k];
                    a[p][k] = c * apk - s * aqk;
                    a[q][k] = s * apk + c * aqk;
                }
                for (int k = 0; k < 3; ++k) {
                    const double vkp = vectors[k][p], vkq = vectors[k][q];
                    vectors[k][p] = c * vkp - s * vkq;
                    vectors[k][q] = s * vkp + c * vkq;
                }
            }
    }
    for (int k = 0; k < 3; ++k)
        values[k] = a[k][k];
}

std::array<double, 3> times(const Matrix& m, const std::array<double, 3>& x)
{
    return {m[0][0] * x[0] + m[0][1] * x[1] + m[0][2] * x[2], m[1][0] * x[0] + m[1][1] * x[1] + m[1][2] * x[2],
            m[2][0] * x[0] + m[2][1] * x[1] + m[2][2] * x[2]};
}

}  // namespace

Filter::Filter(double r1_ohm, double c1_f, double c2_f, double r2_ohm, double c3_f, double preset_tau_s)
    : r1_(r1_ohm), r2_(r2_ohm), preset_tau_(preset_tau_s), c_{c1_f, c2_f, c3_f}
{
    if (!(r1_ohm > 0 && r2_ohm > 0 && c1_f > 0 && c2_f > 0 && c3_f > 0 && preset_tau_s > 0))
        throw ParamsError("filter values and the preset time constant must be positive");
    free_ = modes(false);
    preset_ = modes(true);
}

Filter::Filter(const Params& p)
    : Filter(p.r1_ohm, p.c1_f, p.c2_f, p.r2_ohm, p.c3_f, p.preset_settle_s / std::log(10.0))
{
}

Filter::Modes Filter::modes(bool preset) const
{
    // NODAL CONDUCTANCE
    const double g1 = 1 / r1_, g2 = 1 / r2_;
    Matrix g = {{{-g1, g1, 0}, {g1, -g1 - g2, g2}, {0, g2, -g2}}};
    if (preset) {
        g[0][0] -= c_[0] / preset_tau_;
        g[1][1] -= c_[1] / preset_tau_;
    }

    // SYMMETRIC FORM
    std::array<double, 3> root;
    for (int i = 0; i < 3; ++i)
        root[i] = std::sqrt(c_[i]);
    Matrix h;
    for (int i = 0; i < 3; ++i)
        for (int j = 0; j < 3; ++j)
            h[i][j] = g[i][j] / (root[i] * root[j]);
    Modes m;
    Matrix q;
    jacobi(h, m.lambda, q);

    // The free network has no path to ground, so its smallest mode is exactly zero (equal voltages).
    // Rounding leaves it near 1e-8 per second, and it is set to zero so that charge is kept exactly.
    if (!preset) {
        int zero = 0;
        for (int k = 1; k < 3; ++k)
            if (std::fabs(m.lambda[k]) < std::fabs(m.lambda[zero]))
                zero = k;
        m.lambda[zero] = 0;
        double norm = 0;
        for (int i = 0; i < 3; ++i)
            norm += c_[i];
        for (int i = 0; i < 3; ++i)
            q[i][zero] = root[i] / std::sqrt(norm);
    }

    for (int i = 0; i < 3; ++i)
        for (int k = 0; k < 3; ++k) {
            m.to_nodes[i][k] = q[i][k] / root[i];
            m.from_nodes[k][i] = q[i][k] * root[i];
            m.from_currents[k][i] = q[i][k] / root[i];
        }
    return m;
}

FilterSegment Filter::segment(const FilterState& start, double t0, const FilterDrive& drive) const
{
    const Modes& m = drive.preset ? preset_ : free_;
    std::array<double, 3> current = drive.current_a;
    if (drive.preset) {
        current[0] += c_[0] * drive.preset_v / preset_tau_;
        current[1] += c_[1] * drive.preset_v / preset_tau_;
    }
    const std::array<double, 3> z0 = times(m.from_nodes, {start.vc1, start.vcp, start.vctrl});
    const std::array<double, 3> u = times(m.from_currents, current);

    FilterSegment s;
    s.to_nodes_ = m.to_nodes;
    s.lambda_ = m.lambda;
    s.omega_ = drive.omega;
    s.rippled_ = drive.omega != 0 &&
                 (std::abs(drive.ripple_a[0]) > 0 || std::abs(drive.ripple_a[1]) > 0 || std::abs(drive.ripple_a[2]) > 0);
    const std::complex<double> rotation = s.rippled_ ? std::polar(1.0, drive.omega * t0) : 1.0;
    for (int k = 0; k < 3; ++k) {
        std::complex<double> c = 0;
        if (s.rippled_) {
            for (int i = 0; i < 3; ++i)
                c += m.from_currents[k][i] * drive.ripple_a[i];
            const std::complex<double> pole(-m.lambda[k], drive.omega);
            c *= rotation * std::conj(pole) / std::norm(pole);
        }
        s.ripple_[k] = c;
        if (m.lambda[k] == 0) {
            s.decay_[k] = 0;
            s.ramp_[k] = u[k];
            s.constant_[k] = z0[k] - c.real();
        } else {
            s.ramp_[k] = 0;
            s.constant_[k] = -u[k] / m.lambda[k];
            s.decay_[k] = z0[k] + u[k] / m.lambda[k] - c.real();
        }
    }
    s.combine();
    return s;
}

void FilterSegment::combine()
{
    vctrl_constant_ = 0;
    vctrl_ramp_ = 0;
    vctrl_ripple_ = 0;
    for (int k = 0; k < 3; ++k) {
        vctrl_constant_ += to_nodes_[2][k] * constant_[k];
        vctrl_ramp_ += to_nodes_[2][k] * ramp_[k];
        vctrl_decay_[k] = lambda_[k] == 0 ? 0.0 : to_nodes_[2][k] * decay_[k];
        vctrl_ripple_ += to_nodes_[2][k] * ripple_[k];
    }
}

FilterState Filter::advance(const FilterState& start, double t0, double dt, const FilterDrive& drive) const
{
    return segment(start, t0, drive).state(dt);
}

double Filter::total_charge(const FilterState& x) const
{
    return c_[0] * x.vc1 + c_[1] * x.vcp + c_[2] * x.vctrl;
}

FilterState FilterSegment::state(double s) const
{
    std::array<double, 3> z;
    const std::complex<double> turn = rippled_ ? std::polar(1.0, omega_ * s) : 1.0;
    for (int k = 0; k < 3; ++k) {
        z[k] = constant_[k] + ramp_[k] * s + (lambda_[k] == 0 ? 0.0 : decay_[k] * std::exp(lambda_[k] * s));
        if (rippled_)
            z[k] += (ripple_[k] * turn).real();
    }
    const std::array<double, 3> x = times(to_nodes_, z);
    return {x[0], x[1], x[2]};
}

double FilterSegment::fastest_rate() const
{
    return std::max({std::fabs(lambda_[0]), std::fabs(lambda_[1]), std::fabs(lambda_[2])});
}

double FilterSegment::vctrl(double s) const
{
    double v = vctrl_constant_ + vctrl_ramp_ * s;
    for (int k = 0; k < 3; ++k)
        if (lambda_[k] != 0)
            v += vctrl_decay_[k] * std::exp(lambda_[k] * s);
    if (rippled_)
        v += (vctrl_ripple_ * std::polar(1.0, omega_ * s)).real();
    return v;
}

}  // namespace ashvel_model
