// ------------------------------------------------------------------------------
// cache.hpp    on-disk store of finished ngspice results
// ------------------------------------------------------------------------------
#pragma once

#include <string>

#include "spice/pool.hpp"

namespace sds {

// Entries live at FOLDER/KEY[0:2]/KEY.json. Each is written under a
// temporary name in the same folder and renamed, so only a complete file
// carries the final name.
class ResultCache {
public:
    explicit ResultCache(std::string folder);

    std::string entry_path(const std::string& key) const;

    // False on a miss. An entry that does not parse, belongs to another key,
    // lacks a table the job expects or falls short of its span is a miss.
    bool load(const std::string& key, const Job& job, JobResult& result) const;

    // Throws sds::Error when the entry cannot be written or the result did
    // not pass.
    void store(const std::string& key, const std::string& label, const JobResult& result) const;

private:
    std::string folder_;
};

}  // namespace sds
