// ==============================================================================
// reflection.hpp : return loss and pad capacitance at a differential port
// ==============================================================================
#pragma once

#include <complex>
#include <istream>
#include <string>
#include <vector>

namespace measure {

using Phasor = std::complex<double>;

// An ngspice AC sweep written by wrdata with `set wr_singlescale` and
// `set wr_vecnames`: a header `frequency NAME NAME ...` with every vector
// named twice, its real and then its imaginary column.
struct AcTable {
    std::vector<double> frequency;    // Hz, rising
    std::vector<std::string> names;
    std::vector<std::vector<Phasor>> vectors;

    const std::vector<Phasor>& find(const std::string& name) const;
};

AcTable parse_ac_wrdata(std::istream& input, const std::string& source);
AcTable read_ac_wrdata(const std::string& path);

// The port drives the pads from a differential source of `drive` volts
// behind `reference` ohm, split equally between the sides, so the
// reflection is 2 (plus - minus) / drive - 1 at each frequency.
struct PortReading {
    double return_loss_db;           // lowest over the sweep up to `top`
    double worst_frequency;          // Hz, where it is lowest
    double pad_capacitance;          // F per pad at `top`, 2 Im(Y) / w
    double resistance;               // ohm, differential, at the lowest frequency
};

Phasor reflection(const Phasor& plus, const Phasor& minus, double drive);

PortReading differential_port(const std::vector<double>& frequency, const std::vector<Phasor>& plus,
                              const std::vector<Phasor>& minus, double drive, double reference,
                              double top);

}  // namespace measure
