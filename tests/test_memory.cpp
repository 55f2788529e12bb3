#include <cstdio>
#include <string>

#include "kit/kit.h"
#include "spice/session.h"
#include "study/deck.h"
#include "util.h"

using namespace nadir;

int main() {
  try {
    Kit kit = load_kit("kits", "ihp-sg13g2");
    make_dirs("build/test-memory");
    std::string header_text;
    for (auto& line : kit.header("tt")) header_text += line + "\n";
    write_file_atomic("build/test-memory/header.spice", header_text);

    auto& session = Session::get();
    session.load_osdi(kit.osdi);
    auto deck = fill_template(read_template("decks/devices_nmos.sp"),
                              {{"MODEL", "sg13_lv_nmos"}, {"HEADER", absolute_path("build/test-memory/header.spice")}},
                              {{{"N", "0"}, {"W", "0.74"}, {"L", "0.13"}}}, "memory deck");
    session.load_deck(deck);
    session.command("save v(dd) v(b) i(vid_0)");

    long after_100 = 0;
    for (int point = 1; point <= 1000; ++point) {
      session.command("alter vd dc=" + std::to_string(0.05 + 0.001 * (point % 7)));
      session.analyse("dc vg 0 1.2 0.002", 601);
      session.command("destroy all");
      if (point == 100) after_100 = resident_kb();
    }
    long after_1000 = resident_kb();
    long growth = after_1000 - after_100;
    std::printf("resident after 100 points %ld kB, after 1000 points %ld kB, growth %ld kB\n", after_100, after_1000,
                growth);
    if (growth >= 20 * 1024) {
      std::printf("FAIL: grew by 20 MB or more\n");
      return 1;
    }
    return 0;
  } catch (const std::exception& error) {
    std::printf("FAIL: %s\n", error.what());
    return 1;
  }
}
