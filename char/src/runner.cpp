#include "runner.hpp"

#include <atomic>
#include <chrono>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <mutex>
#include <sys/wait.h>
#include <thread>

#include "util.hpp"

namespace yc {

namespace {

std::string shell_quote(const std::string& s) {
    std::string o = "'";
    for (char c : s) {
        if (c == '\'') o += "'\\''";
        else o += c;
    }
    return o + "'";
}

bool log_has_error(const std::string& log, std::string& first) {
    std::string text;
    try {
        text = read_text(log);
    } catch (const CharError&) {
        first = "no log written";
        return true;
    }
    size_t pos = 0;
    while ((pos = text.find("rror", pos)) != std::string::npos) {
        size_t a = text.rfind('\n', pos);
        a = a == std::string::npos ? 0 : a + 1;
        size_t b = text.find('\n', pos);
        std::string line = text.substr(a, b == std::string::npos ? std::string::npos : b - a);
        // ngspice prints "Error:" / "error:" for fatal parse and model problems. A failed .meas
        // ("Error: measure ...") is not fatal here: parse_deck reports it with its cause (an
        // output that did not switch or settle in the window) or as a missing measurement.
        bool meas = line.find("measure") != std::string::npos;
        if (!meas && (line.find("Error") != std::string::npos || line.find("error:") != std::string::npos)) {
            first = trim(line);
            return true;
        }
        pos = b == std::string::npos ? text.size() : b;
    }
    return false;
}

}  // namespace

std::vector<RunOutcome> run_decks(const std::vector<Deck>& decks, int jobs, const std::string& ngspice) {
    std::vector<RunOutcome> out(decks.size());
    std::atomic<size_t> next{0};
    std::atomic<int> done{0};
    std::mutex io;
    auto worker = [&]() {
        for (;;) {
            size_t i = next++;
            if (i >= decks.size()) return;
            const Deck& d = decks[i];
            RunOutcome& r = out[i];
            auto t0 = std::chrono::steady_clock::now();
            try {
                std::error_code ec;
                std::filesystem::remove_all(d.dir, ec);
                make_dirs(d.dir);
                // One thread per run; HSPICE-compatible parsing; no model-parameter warnings.
                write_atomic(d.dir + "/.spiceinit", "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n");
                write_atomic(d.dir + "/deck.sp", d.text);
                std::string cmd = "cd " + shell_quote(d.dir) + " && " + shell_quote(ngspice) +
                                  " -b deck.sp -o ngspice.log >/dev/null 2>&1";
                int rc = std::system(cmd.c_str());
                std::string first;
                if (rc == -1 || !WIFEXITED(rc)) {
                    r.message = "ngspice did not run (" + cmd + ")";
                } else if (WEXITSTATUS(rc) != 0) {
                    r.message = "ngspice exit status " + std::to_string(WEXITSTATUS(rc)) + ", see " + d.dir + "/ngspice.log";
                } else if (log_has_error(d.dir + "/ngspice.log", first)) {
                    r.message = d.dir + "/ngspice.log: " + first;
                } else {
                    r.ok = true;
                }
            } catch (const CharError& e) {
                r.message = e.what();
            }
            r.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
            int n = ++done;
            std::lock_guard<std::mutex> lock(io);
            char buf[64];
            std::snprintf(buf, sizeof buf, "%.1f s", r.seconds);
            std::cerr << "yokechar: [" << n << "/" << decks.size() << "] " << d.title << ": "
                      << (r.ok ? "done" : "FAILED") << " in " << buf << "\n";
        }
    };
    int n = std::max(1, std::min<int>(jobs, static_cast<int>(decks.size())));
    std::vector<std::thread> pool;
    for (int i = 0; i < n; ++i) pool.emplace_back(worker);
    for (auto& t : pool) t.join();
    return out;
}

}  // namespace yc
