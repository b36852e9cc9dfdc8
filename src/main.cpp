// ------------------------------------------------------------------------------
// main.cpp    command line of sds
// ------------------------------------------------------------------------------
#include <iostream>

#include <CLI/CLI.hpp>

#include "common/error.hpp"

int main(int argc, char** argv) {
    CLI::App app{"sds: current-source driver models for sky130 standard cells"};
    app.require_subcommand(1);
    CLI11_PARSE(app, argc, argv);
    return 0;
}
