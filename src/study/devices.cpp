#include "study/devices.h"

#include <cmath>
#include <map>
#include <regex>
#include <sstream>

#include "direct/direct.h"
#include "extract/threshold.h"
#include "spice/session.h"
#include "study/deck.h"
#include "util.h"

namespace nadir {

namespace {

size_t sweep_points(const Kit& kit) { return static_cast<size_t>(std::llround(kit.vdd / kit.sweep_step)) + 1; }

Fields deck_fields(const Kit& kit, const Device& device, const std::string& header_path) {
  return {{"MODEL", device.model},
          {"HEADER", header_path},
          {"SIZE_SUFFIX", kit.size_suffix},
          {"VMAX", format_number(kit.vdd)},
          {"STEP", format_number(kit.sweep_step)}};
}

std::vector<Fields> instance_fields(const Device& device) {
  std::vector<Fields> instances;
  for (size_t n = 0; n < device.geometries.size(); ++n) {
    auto& geometry = device.geometries[n];
    instances.push_back({{"N", std::to_string(n)},
                         {"W", format_number(geometry.w_um)},
                         {"L", format_number(geometry.l_um)},
                         {"TARGET", format_number(current_target(geometry))},
                         {"DECADE_LOW", format_number(kDecadeLow * geometry.w_um / geometry.l_um)},
                         {"DECADE_HIGH", format_number(kDecadeHigh * geometry.w_um / geometry.l_um)}});
  }
  return instances;
}

// The tangent threshold is Vth_lin at the low drain voltage and Vth_sat at the high one.
struct PointFigures {
  Figure vth_cc, tangent, ss_dec, ss_min;
};

void add_point(std::vector<Row>& rows, const Kit& kit, const Device& device, const Geometry& geometry,
               const BiasPoint& point, const PointFigures& figures, double celsius, bool session) {
  std::string key = device_key(device, geometry, point);
  bool low = point.vds == kit.bias.vds_low;
  rows.push_back({"devices", key, "vth_cc", figures.vth_cc, "V"});
  rows.push_back({"devices", key, low ? "vth_lin" : "vth_sat", figures.tangent, "V"});
  if (point.vsb != 0.0) return;
  rows.push_back({"devices", key, "ss_dec", figures.ss_dec, "V/dec"});
  if (!session) return;
  rows.push_back({"devices", key, "ss_min", figures.ss_min, "V/dec"});
  rows.push_back({"devices", key, "n_dec", ideality(figures.ss_dec, celsius), "1"});
  rows.push_back({"devices", key, "n_min", ideality(figures.ss_min, celsius), "1"});
}

// DIBL of each geometry, and the body-effect shift at each reverse bias.
void add_derived(std::vector<Row>& rows, const Kit& kit, const Device& device) {
  std::map<std::string, Figure> vth_cc;
  for (auto& row : rows)
    if (row.figure == "vth_cc") vth_cc[row.key] = row.value;
  for (auto& geometry : device.geometries) {
    std::string unbiased = device_key(device, geometry, {kit.bias.vds_low, 0.0});
    std::string high = device_key(device, geometry, {kit.bias.vds_high, 0.0});
    rows.push_back({"devices", device.model + "/" + geometry.key, "dibl",
                    dibl(vth_cc.at(unbiased), vth_cc.at(high), kit.bias.vds_low, kit.bias.vds_high), "V/V"});
    for (double vsb : kit.bias.reverse_body) {
      std::string biased = device_key(device, geometry, {kit.bias.vds_low, vsb});
      rows.push_back({"devices", biased, "dvth_body", body_shift(vth_cc.at(biased), vth_cc.at(unbiased)), "V"});
    }
  }
}

// Absent wherever the tangent threshold is, since both stand on the same peak.
void add_gm_peak(std::vector<Row>& rows, const Device& device, const Geometry& geometry, const BiasPoint& point,
                 const Figure& vth_lin, double gm, double vgs) {
  std::string key = device_key(device, geometry, point);
  rows.push_back({"devices", key, "gm_peak", vth_lin.present() ? Figure::of(gm) : vth_lin, "A/V"});
  rows.push_back({"devices", key, "vgs_gm_peak", vth_lin.present() ? Figure::of(vgs) : vth_lin, "V"});
}

}  // namespace

std::vector<BiasPoint> device_points(const Kit& kit) {
  std::vector<BiasPoint> points = {{kit.bias.vds_low, 0.0}, {kit.bias.vds_high, 0.0}};
  for (double vsb : kit.bias.reverse_body) points.push_back({kit.bias.vds_low, vsb});
  return points;
}

std::string device_key(const Device& device, const Geometry& geometry, const BiasPoint& point) {
  return device.model + "/" + geometry.key + "/vds" + format_number(point.vds) + "/vsb" + format_number(point.vsb);
}

double current_target(const Geometry& geometry) { return 100e-9 * geometry.w_um / geometry.l_um; }

std::vector<Row> run_devices_session(const Kit& kit, const Device& device, const std::string& header_path,
                                     const std::string& decks_dir) {
  double celsius = header_temperature(split_lines(read_file(header_path)), header_path);
  auto& session = Session::get();
  session.load_osdi(kit.osdi);
  auto deck = fill_template(read_template(decks_dir + "/devices_" + device.type + ".sp"),
                            deck_fields(kit, device, header_path), instance_fields(device), "devices deck");
  session.load_deck(deck);

  std::string saves = "save v(dd) v(b)";
  for (size_t n = 0; n < device.geometries.size(); ++n) saves += " i(vid_" + std::to_string(n) + ")";
  session.command(saves);

  // Node voltages carry each type's sign; the sources hold magnitudes.
  double sign = device.type == "nmos" ? 1.0 : -1.0;
  size_t points = sweep_points(kit);
  std::vector<Row> rows;
  for (auto& point : device_points(kit)) {
    std::string where = device.model + " at VDS " + format_number(point.vds) + " V, VSB " + format_number(point.vsb) + " V";
    try {
      session.command("alter vd dc=" + format_number(point.vds));
      session.command("alter vb dc=" + format_number(point.vsb));
      double vds = session.read_back("@vd[dc]");
      double vsb = session.read_back("@vb[dc]");
      if (std::fabs(vds - point.vds) > 1e-12 || std::fabs(vsb - point.vsb) > 1e-12)
        throw PointError("alter was not applied (vd reads " + format_number(vds) + ", vb " + format_number(vsb) + ")");

      Table table = session.analyse("dc vg 0 " + format_number(kit.vdd) + " " + format_number(kit.sweep_step), points);
      const auto& vgs = table.sweep();
      if (std::fabs(vgs.front()) > 1e-9 || std::fabs(vgs.back() - kit.vdd) > 1e-9)
        throw PointError("gate sweep runs from " + format_number(vgs.front()) + " to " + format_number(vgs.back()) + " V");
      expect_constant(table.column("dd"), sign * point.vds, "drain node");
      expect_constant(table.column("b"), -sign * point.vsb, "body node");

      for (size_t n = 0; n < device.geometries.size(); ++n) {
        auto& geometry = device.geometries[n];
        Sweep sweep{vgs, table.column("vid_" + std::to_string(n) + "#branch")};
        for (auto& current : sweep.id) current = std::fabs(current);
        PointFigures figures;
        figures.vth_cc = vth_constant_current(sweep, current_target(geometry));
        figures.tangent = point.vds == kit.bias.vds_low ? vth_linear(sweep, point.vds) : vth_saturation(sweep);
        figures.ss_dec = ss_decade(sweep, geometry.w_um / geometry.l_um);
        figures.ss_min = ss_minimum(sweep, geometry.w_um / geometry.l_um);
        add_point(rows, kit, device, geometry, point, figures, celsius, true);
        if (point.vds == kit.bias.vds_low && point.vsb == 0.0) {
          auto peak = peak_gm(sweep);
          add_gm_peak(rows, device, geometry, point, figures.tangent, peak ? peak->gm : 0, peak ? vgs[peak->index] : 0);
        }
      }
      session.command("destroy all");
    } catch (const PointError& error) {
      throw PointError(where + ": " + error.what());
    }
  }
  add_derived(rows, kit, device);
  return rows;
}

std::vector<Row> run_devices_direct(const Kit& kit, const Device& device, const std::string& header_path,
                                    const std::string& decks_dir, const std::string& work_dir) {
  std::string text = read_template(decks_dir + "/direct/devices_" + device.type + ".sp");
  std::vector<Row> rows;
  for (auto& point : device_points(kit)) {
    auto fields = deck_fields(kit, device, header_path);
    fields["VDS"] = format_number(point.vds);
    fields["VSB"] = format_number(point.vsb);
    std::string name = device.type + "_vds" + format_number(point.vds) + "_vsb" + format_number(point.vsb);
    auto deck = fill_template(text, fields, instance_fields(device), "direct devices deck");
    auto measures = run_direct_deck(kit, deck, work_dir + "/" + name);

    double last = kit.vdd;
    for (size_t n = 0; n < device.geometries.size(); ++n) {
      auto& geometry = device.geometries[n];
      std::string index = std::to_string(n);
      double target = current_target(geometry);

      double leakage = measures.required("i0_" + index);
      PointFigures figures;
      if (leakage >= target) figures.vth_cc = Figure::absent("criterion met at first sample");
      else if (leakage > kLeakageShare * target) figures.vth_cc = Figure::absent("leakage at VGS = 0 above 1 % of target");
      else figures.vth_cc = measures.optional("vth_cc_" + index, "current never reaches target");

      bool low = point.vds == kit.bias.vds_low;
      std::string tangent = low ? "lin" : "sat";
      double peak_at = measures.required("v" + tangent + "_pk_" + index);
      if (peak_at < 1.5 * kit.sweep_step || peak_at > last - 1.5 * kit.sweep_step)
        figures.tangent = Figure::absent("gm peak at sweep end");
      else figures.tangent = Figure::of(measures.required("vth_" + tangent + "_" + index));

      if (leakage >= kDecadeLow * geometry.w_um / geometry.l_um) {
        figures.ss_dec = Figure::absent("criterion met at first sample");
      } else {
        auto start = measures.optional("v1n_" + index, "current never reaches target");
        auto end = measures.optional("v10n_" + index, "current never reaches target");
        figures.ss_dec = !start.present() ? start : !end.present() ? end : Figure::of(*end.value - *start.value);
      }
      add_point(rows, kit, device, geometry, point, figures, 0.0, false);
      if (low && point.vsb == 0.0)
        add_gm_peak(rows, device, geometry, point, figures.tangent, measures.required("gm_pk_" + index), peak_at);
    }
  }
  return rows;
}

}  // namespace nadir
