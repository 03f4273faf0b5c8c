#include "spice/ngspice.h"

#include <atomic>
#include <cerrno>
#include <cstring>
#include <fcntl.h>
#include <filesystem>
#include <fstream>
#include <mutex>
#include <sstream>
#include <stdexcept>
#include <sys/wait.h>
#include <thread>
#include <unistd.h>

#include "geom/output.h"

namespace fs = std::filesystem;

namespace tumo {

namespace {

// the options of signoff's own runs
const char* const spice_init =
    "set num_threads=1\n"
    "set ng_nomodcheck\n"
    "set norefvalue\n"
    "set numdgt=10\n"
    "set ngbehavior=hsa\n";

int run_one(const std::string& folder) {
    std::string log = (fs::path(folder) / "run.log").string();
    pid_t pid = fork();
    if (pid < 0) return -1;
    if (pid == 0) {
        int in = open("/dev/null", O_RDONLY);
        int out = open(log.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
        if (in < 0 || out < 0 || chdir(folder.c_str()) != 0) _exit(126);
        dup2(in, 0);
        dup2(out, 1);
        dup2(out, 2);
        execlp("ngspice", "ngspice", "deck.sp", static_cast<char*>(nullptr));
        _exit(127);
    }
    int status = 0;
    while (waitpid(pid, &status, 0) < 0)
        if (errno != EINTR) return -1;
    if (WIFEXITED(status)) return WEXITSTATUS(status);
    return 128 + (WIFSIGNALED(status) ? WTERMSIG(status) : 0);
}

}

void run_ngspice(std::vector<SpiceRun>& runs, int jobs, const std::function<void(const SpiceRun&)>& done) {
    for (auto& r : runs) {
        fs::create_directories(r.folder);
        write_whole((fs::path(r.folder) / ".spiceinit").string(), spice_init);
        write_whole((fs::path(r.folder) / "deck.sp").string(), r.deck);
    }

    std::atomic<size_t> next{0};
    std::mutex report;
    auto worker = [&]() {
        for (size_t i = next++; i < runs.size(); i = next++) {
            auto& r = runs[i];
            r.status = run_one(r.folder);
            std::ifstream in(fs::path(r.folder) / "run.log");
            std::stringstream text;
            text << in.rdbuf();
            r.output = text.str();
            std::lock_guard<std::mutex> lock(report);
            done(r);
        }
    };
    std::vector<std::thread> threads;
    for (int j = 0; j < std::max(1, jobs) && j < static_cast<int>(runs.size()); ++j) threads.emplace_back(worker);
    for (auto& t : threads) t.join();

    for (const auto& r : runs) {
        if (r.status == 127) throw std::runtime_error("ngspice could not be started for " + r.folder);
        if (r.status != 0)
            throw std::runtime_error("ngspice ended with status " + std::to_string(r.status) + " in " + r.folder +
                                     " (see run.log there)");
    }
}

}
