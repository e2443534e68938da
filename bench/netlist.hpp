// SPICE subcircuit reading for the loop bench
#pragma once

#include <map>
#include <set>
#include <string>
#include <vector>

namespace habsp {

std::string lower(std::string text);

struct Element {
    std::string name;                          // lower case
    std::vector<std::string> nodes;            // lower case
    std::string target;                        // subcircuit or model, lower case
    std::map<std::string, std::string> params; // lower case keys
};

struct Subckt {
    std::string name;
    std::vector<std::string> ports;
    std::vector<Element> elements;
};

struct Library {
    std::map<std::string, Subckt> subckts;
    void add_text(const std::string& text, const std::string& source);
    void add_file(const std::string& path);
    bool has(const std::string& name) const;
};

double spice_number(const std::string& text);

// Kit devices under one subcircuit, counted through its hierarchy
long count_devices(const Library& library, const std::string& top);

// Capacitance of explicit capacitors (C elements and cap_cmim) on each flattened net
// under an instance; nets on "0" are left out
std::map<std::string, double> net_capacitance(const Library& library, const std::string& subckt,
                                              const std::string& instance_path,
                                              const std::map<std::string, std::string>& port_nets);

// An instance found in a hierarchy, with flattened net names
struct Placed {
    std::string path;
    std::string target;
    std::vector<std::string> nets;
};

// Instances whose target starts with one of the prefixes, found through every
// subcircuit below the given one (the matched ones are not entered)
std::vector<Placed> find_instances(const Library& library, const std::string& subckt,
                                   const std::string& instance_path,
                                   const std::map<std::string, std::string>& port_nets,
                                   const std::vector<std::string>& prefixes);

// Checks that a flattened net such as xpll.xpump.cpb exists: the first part is the
// instance of subckt, the middle parts name instances below it and the last part an
// internal node of the subcircuit reached. Returns an empty string when it does, else
// the reason it does not.
std::string missing_net(const Library& library, const std::string& subckt,
                        const std::string& net);

// The simulator's name for a net given as in missing_net. An extracted block is one flat
// subcircuit whose nodes join the levels below it with '_' (x1/n becomes x1_n), so
// xpll.xpump.xfilt.cia becomes xpll.xpump.xfilt_cia when pump_filter is extracted.
// Returns an empty string when the net is in neither form.
std::string resolve_net(const Library& library, const std::string& subckt, const std::string& net);

// Netlist text with the named top-level subcircuits removed
std::string without_subckts(const std::string& text, const std::set<std::string>& names);

std::string read_text(const std::string& path);

}  // namespace habsp
