// keelo_meas: the benches' post-processing. Reads ngspice wrdata files (after `set wr_singlescale`
// and `set wr_vecnames`) and prints figures as "name = number", one a line, in the row's unit.
// A failure to measure prints a message to stderr, no figures, and exits 1 (usage errors exit 2).
//
//   keelo_meas vco  [DIR] [--vdd V] [--hyst V]
//   keelo_meas div  [DIR] [--vdd V] [--vth V]
//   keelo_meas loop FILE [--ncyc 16] [--vdd V] [--tstep T (--lead | --lag)] [--traj OUT.csv]
//                        [--pdth V] [--hyst V]
//   keelo_meas duty FILE [--ncyc 8] [--hyst V]
//
// DIR defaults to $SIGNOFF_DIR, else "."; VDD defaults to $SIGNOFF_VDD (an error when neither is given).
// Numbers take SPICE suffixes (200n, 1.2).
#include "commands.hpp"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <map>
#include <set>
#include <string>
#include <vector>

using namespace keelo;

namespace {

struct UsageError : std::runtime_error {
    explicit UsageError(const std::string& w) : std::runtime_error(w) {}
};

const char* kUsage =
    "usage: keelo_meas vco  [DIR] [--vdd V] [--hyst V]\n"
    "       keelo_meas div  [DIR] [--vdd V] [--vth V]\n"
    "       keelo_meas loop FILE [--ncyc 16] [--vdd V] [--tstep T (--lead|--lag)] [--traj OUT.csv]\n"
    "                            [--pdth V] [--hyst V]\n"
    "       keelo_meas duty FILE [--ncyc 8] [--hyst V]\n"
    "       keelo_meas phase FILE [--ncyc 16] [--vdd V] [--traj OUT.csv]   (REF and FB only)\n"
    "       keelo_meas edges FILE --col N --vth V      (rising crossing times, one a line)\n";

// Command line: positionals and --options; every option but the flags takes a value.
struct Args {
    std::vector<std::string> pos;
    std::map<std::string, std::string> opt;
    std::set<std::string> flags;

    Args(int argc, char** argv, const std::set<std::string>& valued, const std::set<std::string>& flagset) {
        for (int i = 2; i < argc; ++i) {
            const std::string a = argv[i];
            if (a.size() > 2 && a.compare(0, 2, "--") == 0) {
                if (flagset.count(a)) flags.insert(a);
                else if (valued.count(a)) {
                    if (i + 1 >= argc) throw UsageError(a + " needs a value");
                    opt[a] = argv[++i];
                } else throw UsageError("unknown option " + a);
            } else {
                pos.push_back(a);
            }
        }
    }
    bool has(const std::string& k) const { return opt.count(k) != 0; }
    double num(const std::string& k, double dflt) const {
        const auto it = opt.find(k);
        if (it == opt.end()) return dflt;
        double x;
        if (!parse_spice_number(it->second, x)) throw UsageError(k + ": not a number: " + it->second);
        return x;
    }
    size_t count(const std::string& k, size_t dflt) const {
        const double x = num(k, double(dflt));
        if (x < 1 || x != std::floor(x) || x > 1e6) throw UsageError(k + " must be a whole number >= 1");
        return size_t(x);
    }
    std::string dir() const {
        if (pos.size() > 1) throw UsageError("one DIR at most");
        if (!pos.empty()) return pos[0];
        const char* e = std::getenv("SIGNOFF_DIR");
        return (e && *e) ? e : ".";
    }
    std::string file() const {
        if (pos.size() != 1) throw UsageError("one FILE is needed");
        return pos[0];
    }
    double vdd() const {
        double v;
        if (has("--vdd")) {
            v = num("--vdd", 0);
        } else {
            const char* e = std::getenv("SIGNOFF_VDD");
            if (!e || !*e) throw MeasError("VDD unknown: give --vdd or set SIGNOFF_VDD");
            if (!parse_spice_number(e, v)) throw MeasError(std::string("SIGNOFF_VDD is not a number: ") + e);
        }
        if (!(v > 0)) throw MeasError("VDD must be positive");
        return v;
    }
};

Figures run(const std::string& sub, int argc, char** argv) {
    if (sub == "vco") {
        const Args a(argc, argv, {"--vdd", "--hyst"}, {});
        return meas_vco(a.dir(), a.vdd(), a.num("--hyst", 0.02));
    }
    if (sub == "div") {
        const Args a(argc, argv, {"--vdd", "--vth"}, {});
        return meas_div(a.dir(), a.vdd(), a.has("--vth"), a.num("--vth", 0));
    }
    if (sub == "loop") {
        const Args a(argc, argv, {"--ncyc", "--vdd", "--tstep", "--traj", "--pdth", "--hyst"}, {"--lead", "--lag", "--lock-at-end"});
        LoopOptions o;
        o.lock_at_end = a.flags.count("--lock-at-end") != 0;
        const bool lead = a.flags.count("--lead") != 0, lag = a.flags.count("--lag") != 0;
        o.step = a.has("--tstep");
        if (lead && lag) throw UsageError("--lead and --lag exclude each other");
        if (o.step != (lead || lag)) throw UsageError("--tstep goes with one of --lead and --lag");
        const std::string file = a.file();
        o.vdd = a.vdd();
        o.ncyc = a.count("--ncyc", 16);
        o.hyst = a.num("--hyst", 0.02);
        o.pdth = a.num("--pdth", o.vdd / 2);
        o.tstep = a.num("--tstep", 0);
        o.lead = lead;
        if (a.has("--traj")) o.traj = a.opt.at("--traj");
        return meas_loop(file, o);
    }
    if (sub == "phase") {
        const Args a(argc, argv, {"--ncyc", "--vdd", "--traj"}, {});
        const std::string file = a.file();
        return meas_phase(file, a.count("--ncyc", 16), a.vdd(), a.has("--traj") ? a.opt.at("--traj") : "");
    }
    if (sub == "duty") {
        const Args a(argc, argv, {"--ncyc", "--hyst"}, {});
        const std::string file = a.file();
        return meas_duty(file, a.count("--ncyc", 8), a.num("--hyst", 0.02));
    }
    throw UsageError("unknown subcommand " + sub);
}

}  // namespace

int main(int argc, char** argv) {
    if (argc < 2) {
        std::fputs(kUsage, stderr);
        return 2;
    }
    const std::string sub = argv[1];
    if (sub == "-h" || sub == "--help" || sub == "help") {
        std::fputs(kUsage, stdout);
        return 0;
    }
    try {
        if (sub == "edges") {
            const Args a(argc, argv, {"--col", "--vth"}, {});
            if (!a.has("--col") || !a.has("--vth")) throw UsageError("edges needs --col and --vth");
            for (double e : keelo::meas_edges(a.file(), a.count("--col", 1), a.num("--vth", 0)))
                std::printf("%.12e\n", e);
            return 0;
        }
        const Figures f = run(sub, argc, argv);
        std::fputs(f.text().c_str(), stdout);
        return 0;
    } catch (const UsageError& e) {
        std::fprintf(stderr, "keelo_meas: %s\n%s", e.what(), kUsage);
        return 2;
    } catch (const std::exception& e) {
        std::fprintf(stderr, "keelo_meas %s: error: %s\n", sub.c_str(), e.what());
        return 1;
    }
}
