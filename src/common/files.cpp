// ------------------------------------------------------------------------------
// files.cpp    whole-file writes that never leave a short file
// ------------------------------------------------------------------------------
#include "common/files.hpp"

#include <cctype>

#include <atomic>
#include <cerrno>
#include <cstdio>
#include <cstring>
#include <filesystem>

#include <fcntl.h>
#include <unistd.h>

#include "common/error.hpp"

namespace sds {

namespace fs = std::filesystem;

namespace {

std::atomic<unsigned long> temporary_count{0};

std::string reason(int error) { return std::strerror(error); }

// Open a new temporary file beside target, or return -1 with errno set.
int open_temporary(const std::string& target, std::string& temporary) {
    const std::string stem = target + ".tmp-" + std::to_string(::getpid()) + "-";
    while (true) {
        temporary = stem + std::to_string(temporary_count++);
        int handle = ::open(temporary.c_str(), O_WRONLY | O_CREAT | O_EXCL | O_CLOEXEC, 0666);
        if (handle >= 0 || errno != EEXIST) return handle;
    }
}

bool write_all(int handle, const std::string& text) {
    const char* data = text.data();
    size_t left = text.size();
    while (left > 0) {
        ssize_t written = ::write(handle, data, left);
        if (written < 0 && errno == EINTR) continue;
        if (written <= 0) {
            if (written == 0) errno = EIO;
            return false;
        }
        data += written;
        left -= static_cast<size_t>(written);
    }
    return true;
}

}  // namespace

void write_file_atomic(const std::string& path, const std::string& text) {
    if (path.empty()) throw Error("cannot write a file without a name");

    // parent folder
    fs::path parent = fs::path(path).parent_path();
    if (!parent.empty()) {
        std::error_code error;
        fs::create_directories(parent, error);
        if (error) throw Error("cannot write " + path + ": cannot create " + parent.string() + ": " + error.message());
    }

    // temporary file
    std::string temporary;
    int handle = open_temporary(path, temporary);
    if (handle < 0) throw Error("cannot write " + path + ": " + reason(errno));

    bool written = write_all(handle, text);
    int failure = written ? 0 : errno;
    if (::close(handle) != 0 && written) {
        written = false;
        failure = errno;
    }
    if (written && std::rename(temporary.c_str(), path.c_str()) != 0) {
        written = false;
        failure = errno;
    }
    if (!written) {
        ::unlink(temporary.c_str());
        throw Error("cannot write " + path + ": " + reason(failure));
    }
}

void check_path_characters(const std::string& folder) {
    if (folder.empty()) throw Error("no folder given for the output");
    const std::string path = fs::absolute(folder).string();
    for (char c : path) {
        if (std::isalnum(static_cast<unsigned char>(c)) || std::string("/._-+,=@%~").find(c) != std::string::npos)
            continue;
        std::string shown = std::isprint(static_cast<unsigned char>(c)) ? std::string(1, c)
                                                                         : "code " + std::to_string(int(c) & 0xff);
        throw Error("folder " + path + " holds the character '" + shown +
                    "', which ngspice, Yosys or Tcl scripts would read as syntax; use letters, digits and / . _ - "
                    "+ , = @ % ~");
    }
}

void check_writable(const std::string& folder) {
    if (folder.empty()) throw Error("no folder given for the output");

    std::error_code error;
    fs::create_directories(folder, error);
    if (error) throw Error("cannot create folder " + folder + ": " + error.message());
    if (!fs::is_directory(folder, error)) throw Error("cannot use " + folder + " as a folder: it is a file");

    std::string probe = (fs::path(folder) / (".sds-probe-" + std::to_string(::getpid()))).string();
    try {
        write_file_atomic(probe, "probe\n");
    } catch (const Error& problem) {
        throw Error("folder " + folder + " is not writable: " + problem.what());
    }
    if (::unlink(probe.c_str()) != 0) throw Error("cannot remove probe file " + probe + ": " + reason(errno));
}

}  // namespace sds
