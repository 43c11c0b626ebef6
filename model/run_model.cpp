// Runs abbtrim_model for one case and writes its record: the code trace, the code occupancy over
// the measurement window and the held samples at the start and the end.
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <string>
#include <vector>

#include "Vabbtrim_model.h"
#include "Vabbtrim_model___024root.h"
#include "verilated.h"

namespace {

long long argument(int argc, char** argv, const char* name, long long fallback, bool required) {
    const std::string key = std::string("+") + name + "=";
    for (int k = 1; k < argc; ++k)
        if (std::strncmp(argv[k], key.c_str(), key.size()) == 0) return std::atoll(argv[k] + key.size());
    if (required) {
        std::fprintf(stderr, "run_model: +%s= missing\n", name);
        std::exit(2);
    }
    return fallback;
}

std::string text_argument(int argc, char** argv, const char* name) {
    const std::string key = std::string("+") + name + "=";
    for (int k = 1; k < argc; ++k)
        if (std::strncmp(argv[k], key.c_str(), key.size()) == 0) return argv[k] + key.size();
    std::fprintf(stderr, "run_model: +%s= missing\n", name);
    std::exit(2);
}

void tick(Vabbtrim_model* top) {
    top->clk = 1;
    top->eval();
    top->clk = 0;
    top->eval();
}

}  // namespace

int main(int argc, char** argv) {
    auto* context = new VerilatedContext;
    context->threads(1);
    context->commandArgs(argc, argv);
    const long long start = argument(argc, argv, "start", 32, true);
    const long long acquire = argument(argc, argv, "acquire", 0, true);
    const long long track = argument(argc, argv, "track", 0, true);
    const long long measure = argument(argc, argv, "measure", 0, true);
    const long long trace = argument(argc, argv, "trace", 0, true);
    const long long capture = argument(argc, argv, "capture", 0, false);
    const std::string out = text_argument(argc, argv, "out");
    const long long total = acquire + track;
    if (start < 0 || start > 63 || measure > total || trace <= 0 || 2 * capture > total) {
        std::fprintf(stderr, "run_model: inconsistent record lengths\n");
        return 2;
    }

    auto* top = new Vabbtrim_model{context};
    top->clk = 0;
    top->rst_n = 1;
    top->enable = 0;
    top->gear = 0;
    top->eval();
    top->rst_n = 0;
    top->eval();
    top->rst_n = 1;
    top->eval();

    // starting word, loaded into the detector's register with the loop disabled
    top->rootp->abbtrim_model__DOT__detector__DOT__trim = start == 0 ? 0 : (~0ULL >> (64 - start));
    top->eval();
    for (int k = 0; k < 3; ++k) tick(top);
    top->enable = 1;

    FILE* record = std::fopen(out.c_str(), "w");
    if (!record) {
        std::fprintf(stderr, "run_model: cannot write %s\n", out.c_str());
        return 2;
    }
    std::fprintf(record, "start %lld\nacquire %lld\ntrack %lld\nmeasure %lld\n", start, acquire, track, measure);

    std::vector<long long> occupancy(64, 0);
    std::vector<double> before, after;
    long long first_step = -1, steps = 0, faults = 0;
    int first_direction = 0, last_code = top->code, lowest = last_code, highest = last_code;
    for (long long clock = 0; clock < total; ++clock) {
        top->gear = clock >= acquire;
        tick(top);
        const int code = top->code;
        if (code != last_code) {
            ++steps;
            if (first_step < 0) {
                first_step = clock;
                first_direction = code > last_code ? 1 : -1;
            }
            last_code = code;
            if (code < lowest) lowest = code;
            if (code > highest) highest = code;
        }
        if (top->switch_faults != 0) ++faults;
        if (clock >= total - measure) ++occupancy[code];
        if (clock % trace == 0) std::fprintf(record, "trace %lld %d %d\n", clock, code, top->held ? 1 : 0);
        if (clock < capture) {
            before.push_back(top->held0);
            before.push_back(top->held1);
        } else if (clock >= total - capture) {
            after.push_back(top->held0);
            after.push_back(top->held1);
        }
    }

    std::fprintf(record, "final %d %d\n", last_code, top->held ? 1 : 0);
    std::fprintf(record, "first_step %lld %d\n", first_step, first_direction);
    std::fprintf(record, "steps %lld\nlowest %d\nhighest %d\nswitch_fault_clocks %lld\n", steps, lowest, highest, faults);
    std::fprintf(record, "occupancy");
    for (long long count : occupancy) std::fprintf(record, " %lld", count);
    std::fprintf(record, "\n");
    for (const auto* samples : {&before, &after}) {
        std::fprintf(record, samples == &before ? "before" : "after");
        for (double value : *samples) std::fprintf(record, " %.9e", value);
        std::fprintf(record, "\n");
    }
    std::fprintf(record, "end\n");
    std::fclose(record);
    top->final();
    delete top;
    delete context;
    return 0;
}
