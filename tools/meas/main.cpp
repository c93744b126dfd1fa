// Measurement program
#include "commands.hpp"
#include "errors.hpp"
#include "wave.hpp"

#include <iostream>
#include <new>
#include <sstream>

const std::vector<Command>& commands() {
    static const std::vector<Command> table{
        {"edges",
         "--wave F --signal S --vth V [--fall] [--from T0] [--to T1]",
         {"--wave", "--signal", "--vth", "--from", "--to"}, {"--fall"}, run_edges},
        {"freq",
         "--wave F --signal S --vth V [--from T0] [--to T1]",
         {"--wave", "--signal", "--vth", "--from", "--to"}, {}, run_freq},
        {"windows",
         "--wave F --signal S --vth V --schedule F",
         {"--wave", "--signal", "--vth", "--schedule"}, {}, run_windows},
        {"delay",
         "--wave F --from-signal A --to-signal B --vth V [--from-fall] [--to-fall] [--from T0] [--to T1]",
         {"--wave", "--from-signal", "--to-signal", "--vth", "--from", "--to"}, {"--from-fall", "--to-fall"},
         run_delay},
        {"spacing",
         "--wave F --from-signal A --to-signal B --vth V [--from T0] [--to T1]",
         {"--wave", "--from-signal", "--to-signal", "--vth", "--from", "--to"}, {}, run_spacing},
        {"duty",
         "--wave F --signal S --vth V [--from T0] [--to T1]",
         {"--wave", "--signal", "--vth", "--from", "--to"}, {}, run_duty},
        {"power",
         "--wave F --supply I_NAME:VOLTS [--supply ...] --from T0 --to T1",
         {"--wave", "--supply", "--from", "--to"}, {}, run_power},
        {"dco",
         "--table F --target HZ [--coarse C] [--partial]",
         {"--table", "--target", "--coarse"}, {"--partial"}, run_dco},
        {"nearest",
         "--table F --target HZ --bank coarse|middle [--coarse C]",
         {"--table", "--target", "--bank", "--coarse"}, {}, run_nearest},
        {"spur",
         "--wave F --signal S --vth V --fref HZ --cycles K",
         {"--wave", "--signal", "--vth", "--fref", "--cycles"}, {}, run_spur},
        {"lock",
         "--wave F --dco S --ref S --fb S --q q0,..,q7 --vth V --n N --step-sign +1|-1",
         {"--wave", "--dco", "--ref", "--fb", "--q", "--vth", "--n", "--step-sign"}, {}, run_lock},
        {"settle",
         "--wave F --ref S --fb S --q q0,..,q7 --vth V --n N --fref HZ --cycles K",
         {"--wave", "--ref", "--fb", "--q", "--vth", "--n", "--fref", "--cycles"}, {}, run_settle},
        {"dcolaw",
         "--table F --banks F --cscale C --wscale W | --fit F --target HZ | --fit F --codes C,M,F",
         {"--table", "--banks", "--cscale", "--wscale", "--fit", "--target", "--codes"}, {}, run_dcolaw},
        {"isf",
         "--wave F --signal S[,S2,..] --vth V --kicks F --out F [--from T0] [--to T1] [--settle CYCLES] [--max-gap CYCLES]",
         {"--wave", "--signal", "--vth", "--kicks", "--out", "--from", "--to", "--settle", "--max-gap"}, {}, run_isf},
        {"cycle",
         "--wave F --signal S --vth V --columns A,B,.. --points N [--before T]",
         {"--wave", "--signal", "--vth", "--columns", "--points", "--before"}, {}, run_cycle},
        {"ringnoise",
         "--isf F --spectra F --groups G1,G2,.. | --every-column [--by-instance], --nodes N [--offset HZ] [--band F0:F1] [--harmonic-groups G,.. | --harmonic-rise R] [--carrier HZ] [--total COLUMN [--faint-share S]] [--drop-silent]",
         {"--isf", "--spectra", "--groups", "--nodes", "--offset", "--band", "--harmonic-groups", "--harmonic-rise",
          "--carrier", "--total", "--faint-share"},
         {"--drop-silent", "--every-column", "--by-instance"}, run_ringnoise},
        {"noisegroups",
         "--raw F --out F [--sources F] [--instance X]",
         {"--raw", "--out", "--sources", "--instance"}, {}, run_noisegroups},
        {"edgenoise",
         "--stages F [--fit-to HZ]",
         {"--stages", "--fit-to"}, {}, run_edgenoise},
        {"mismatch",
         "--per-fin-mv MV --floor-mv MV (--fins N | --netlist F --out F | --listings F,.. [--zero F] [--repeat F] [--group PATTERN])",
         {"--per-fin-mv", "--floor-mv", "--fins", "--netlist", "--out", "--listings", "--zero", "--repeat", "--group"}, {},
         run_mismatch},
        {"lockpoint",
         "--check F | --fine F --freq-hz HZ --hz-per-fine G, --target HZ --window LOW:HIGH [--hz-per-middle G]",
         {"--check", "--fine", "--freq-hz", "--hz-per-fine", "--target", "--window", "--hz-per-middle"}, {},
         run_lockpoint},
        {"logiclog",
         "--log F --coarse C --middle M",
         {"--log", "--coarse", "--middle"}, {}, run_logiclog},
        {"locklog",
         "--log F --start-ps T0 --period-ps P --cycles K --window W",
         {"--log", "--start-ps", "--period-ps", "--cycles", "--window"}, {}, run_locklog},
        {"pulse",
         "--wave F --signal S --vth V --level high|low --n N --fclk HZ [--from T0] [--to T1]",
         {"--wave", "--signal", "--vth", "--level", "--n", "--fclk", "--from", "--to"}, {}, run_pulse},
        {"requirement",
         "--tables F[,F2,..] --late S [--tolerance S] [--slacks S[,S2,..]]",
         {"--tables", "--late", "--tolerance", "--slacks"}, {}, run_requirement},
        {"lawprobe",
         "--estimate F --probe F --constants F [--tolerance R]",
         {"--estimate", "--probe", "--constants", "--tolerance"}, {}, run_lawprobe},
        {"lawsets",
         "--coarse C [--pick P]",
         {"--coarse", "--pick"}, {}, run_lawsets},
        {"lawparts",
         "--rows F --sweep K",
         {"--rows", "--sweep"}, {}, run_lawparts},
        {"sweepparts",
         "--schedule F --parts K --period-ps T --out-prefix P",
         {"--schedule", "--parts", "--period-ps", "--out-prefix"}, {}, run_sweepparts},
        {"gains",
         "--hz-per-fine G --freq-hz HZ --tap-ps T --period-ps P",
         {"--hz-per-fine", "--freq-hz", "--tap-ps", "--period-ps"}, {}, run_gains},
        {"holdwindows",
         "--edges F --rows F --periods N --settle CYCLES --out F",
         {"--edges", "--rows", "--periods", "--settle", "--out"}, {}, run_holdwindows},
        {"tdcschedule",
         "--flip-first-ps F0 --flip-last-ps F7 --tap-min-ps T --tap-max-ps T --period-ps P --shift-ps S --gap-ps G --first-ps T0 --out F",
         {"--flip-first-ps", "--flip-last-ps", "--tap-min-ps", "--tap-max-ps", "--period-ps", "--shift-ps", "--gap-ps",
          "--first-ps", "--out"}, {}, run_tdcschedule},
        {"ringestimate",
         "--codes F --banks F --cscale C --wscale W --k K_PS_PER_FF --d D_FF",
         {"--codes", "--banks", "--cscale", "--wscale", "--k", "--d"}, {}, run_ringestimate},
        {"codeholds",
         "--estimate F --periods N --margin M --steps S --settle CYCLES [--hold S]",
         {"--estimate", "--periods", "--margin", "--steps", "--settle", "--hold"}, {}, run_codeholds},
        {"finespan",
         "--table F --step-fine F --minimum R [--repeat F] [--check F]",
         {"--table", "--step-fine", "--minimum", "--repeat", "--check"}, {}, run_finespan},
        {"compare",
         "--model F --wave F --ref S --fb S --vth V --offset-ps PS --step-ps PS [--table F]",
         {"--model", "--wave", "--ref", "--fb", "--vth", "--offset-ps", "--step-ps", "--table"}, {}, run_compare},
    };
    return table;
}

void figure(std::ostream& out, const std::string& name, double value) {
    out << name << " = " << format_number(value) << '\n';
}

namespace {

void usage(std::ostream& out) {
    out << "usage: lasma_meas COMMAND OPTIONS\n";
    for (const Command& command : commands()) {
        out << "  " << command.name << ' ' << command.synopsis << '\n';
    }
}

}  // namespace

int main(int argc, char** argv) {
    if (argc < 2) {
        usage(std::cerr);
        return 2;
    }
    std::string name = argv[1];
    if (name == "help" || name == "--help" || name == "-h") {
        usage(std::cout);
        return 0;
    }

    // Find the command
    const Command* command = nullptr;
    for (const Command& candidate : commands())
        if (candidate.name == name)
            command = &candidate;
    if (!command) {
        std::cerr << "lasma_meas: unknown command '" << name << "'\n";
        usage(std::cerr);
        return 2;
    }

    // Run it, printing figures only when it completes
    std::ostringstream report;
    try {
        Options options(std::vector<std::string>(argv + 2, argv + argc), command->valued, command->flags);
        command->run(options, report);
    } catch (const UsageError& error) {
        std::cerr << "lasma_meas " << name << ": " << error.what() << '\n';
        return 2;
    } catch (const InputError& error) {
        std::cerr << "lasma_meas " << name << ": " << error.what() << '\n';
        return 1;
    } catch (const std::bad_alloc&) {
        std::cerr << "lasma_meas " << name << ": out of memory\n";
        return 1;
    }
    std::cout << report.str() << std::flush;
    return std::cout ? 0 : 1;
}
