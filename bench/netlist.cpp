#include "netlist.hpp"

#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <sstream>
#include <stdexcept>

namespace habsp {

std::string lower(std::string text)
{
    for (char& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

namespace {

std::vector<std::string> split(const std::string& line)
{
    std::istringstream in(line);
    std::vector<std::string> tokens;
    std::string token;
    while (in >> token)
        tokens.push_back(token);
    return tokens;
}

// Joined continuation lines, comments dropped
std::vector<std::string> logical_lines(const std::string& text)
{
    std::istringstream in(text);
    std::vector<std::string> lines;
    std::string line;
    while (std::getline(in, line)) {
        if (!line.empty() && line.back() == '\r')
            line.pop_back();
        const size_t dollar = line.find(" $ ");
        if (dollar != std::string::npos)
            line.erase(dollar);
        const size_t semicolon = line.find(';');
        if (semicolon != std::string::npos)
            line.erase(semicolon);
        const size_t first = line.find_first_not_of(" \t");
        if (first == std::string::npos || line[first] == '*')
            continue;
        line = line.substr(first);
        if (line[0] == '+') {
            if (!lines.empty())
                lines.back() += " " + line.substr(1);
            continue;
        }
        lines.push_back(line);
    }
    return lines;
}

// Splits "w = 1u" and "w=1u" alike into parameters
void split_params(const std::vector<std::string>& tokens, size_t from,
                  std::vector<std::string>& positional, std::map<std::string, std::string>& params)
{
    std::vector<std::string> joined;
    for (size_t i = from; i < tokens.size(); ++i) {
        if (tokens[i] == "=" && !joined.empty() && i + 1 < tokens.size()) {
            joined.back() += "=" + tokens[++i];
        } else if (!tokens[i].empty() && tokens[i][0] == '=' && !joined.empty()) {
            joined.back() += tokens[i];
        } else if (!tokens[i].empty() && tokens[i].back() == '=' && i + 1 < tokens.size()) {
            joined.push_back(tokens[i] + tokens[i + 1]);
            ++i;
        } else {
            joined.push_back(tokens[i]);
        }
    }
    for (const std::string& token : joined) {
        const size_t equal = token.find('=');
        if (equal == std::string::npos)
            positional.push_back(lower(token));
        else
            params[lower(token.substr(0, equal))] = lower(token.substr(equal + 1));
    }
}

std::string expand_environment(const std::string& text)
{
    std::string out;
    for (size_t i = 0; i < text.size(); ++i) {
        if (text[i] != '$') {
            out += text[i];
            continue;
        }
        size_t start = i + 1;
        const bool braced = start < text.size() && text[start] == '{';
        if (braced)
            ++start;
        size_t end = start;
        while (end < text.size() &&
               (std::isalnum(static_cast<unsigned char>(text[end])) || text[end] == '_'))
            ++end;
        const char* value = std::getenv(text.substr(start, end - start).c_str());
        out += value ? value : "";
        i = (braced && end < text.size() && text[end] == '}') ? end : end - 1;
    }
    return out;
}

}  // namespace

double spice_number(const std::string& text)
{
    std::string value = lower(text);
    size_t used = 0;
    double number = 0.0;
    try {
        number = std::stod(value, &used);
    } catch (const std::exception&) {
        throw std::runtime_error("not a SPICE number: '" + text + "'");
    }
    const std::string suffix = value.substr(used);
    static const std::vector<std::pair<std::string, double>> scales = {
        {"meg", 1e6}, {"mil", 25.4e-6}, {"t", 1e12}, {"g", 1e9}, {"k", 1e3}, {"m", 1e-3},
        {"u", 1e-6},  {"n", 1e-9},      {"p", 1e-12}, {"f", 1e-15}, {"a", 1e-18}};
    for (const auto& scale : scales)
        if (suffix.compare(0, scale.first.size(), scale.first) == 0)
            return number * scale.second;
    return number;
}

void Library::add_text(const std::string& text, const std::string& source)
{
    Subckt* open = nullptr;
    for (const std::string& line : logical_lines(text)) {
        const std::vector<std::string> tokens = split(line);
        const std::string head = lower(tokens[0]);

        if (head == ".subckt") {
            if (open)
                throw std::runtime_error(source + ": nested .subckt " + tokens.at(1));
            if (tokens.size() < 2)
                throw std::runtime_error(source + ": .subckt without a name");
            Subckt subckt;
            subckt.name = lower(tokens[1]);
            std::map<std::string, std::string> defaults;
            split_params(tokens, 2, subckt.ports, defaults);
            subckts[subckt.name] = subckt;
            open = &subckts[subckt.name];
            continue;
        }
        if (head == ".ends") {
            open = nullptr;
            continue;
        }
        if ((head == ".include" || head == ".inc") && !open && tokens.size() > 1) {
            std::string path = tokens[1];
            if (path.size() > 1 && (path[0] == '"' || path[0] == '\''))
                path = path.substr(1, path.size() - 2);
            path = expand_environment(path);
            const size_t slash = source.rfind('/');
            if (path[0] != '/' && slash != std::string::npos)
                path = source.substr(0, slash + 1) + path;
            add_file(path);
            continue;
        }
        if (!open || head[0] == '.')
            continue;

        const char kind = head[0];
        Element element;
        element.name = head;
        std::vector<std::string> positional;
        split_params(tokens, 1, positional, element.params);

        if (kind == 'x' || kind == 'm') {
            if (positional.empty())
                throw std::runtime_error(source + ": element without nodes: " + line);
            element.target = positional.back();
            positional.pop_back();
            element.nodes = positional;
        } else if (kind == 'c' || kind == 'r') {
            if (positional.size() < 3)
                continue;
            element.nodes = {positional[0], positional[1]};
            element.target = positional[2];
        } else {
            continue;
        }
        open->elements.push_back(element);
    }
    if (open)
        throw std::runtime_error(source + ": .subckt " + open->name + " has no .ends");
}

void Library::add_file(const std::string& path)
{
    add_text(read_text(path), path);
}

bool Library::has(const std::string& name) const
{
    return subckts.count(lower(name)) > 0;
}

long count_devices(const Library& library, const std::string& top)
{
    std::map<std::string, long> memo;
    std::function<long(const std::string&, int)> count = [&](const std::string& name, int depth) {
        if (depth > 50)
            throw std::runtime_error("subcircuit hierarchy too deep at " + name);
        auto known = memo.find(name);
        if (known != memo.end())
            return known->second;
        const Subckt& subckt = library.subckts.at(name);
        long total = 0;
        for (const Element& element : subckt.elements) {
            if (element.name[0] == 'm')
                total += 1;
            else if (element.name[0] == 'x')
                total += library.has(element.target) ? count(element.target, depth + 1) : 1;
        }
        memo[name] = total;
        return total;
    };
    if (!library.has(top))
        throw std::runtime_error("subcircuit " + top + " not found");
    return count(lower(top), 0);
}

std::map<std::string, double> net_capacitance(const Library& library, const std::string& subckt,
                                              const std::string& instance_path,
                                              const std::map<std::string, std::string>& port_nets)
{
    std::map<std::string, double> farads;

    std::function<void(const std::string&, const std::string&,
                       const std::map<std::string, std::string>&, int)>
        walk = [&](const std::string& name, const std::string& path,
                   const std::map<std::string, std::string>& ports, int depth) {
            if (depth > 50)
                throw std::runtime_error("subcircuit hierarchy too deep at " + name);
            const Subckt& cell = library.subckts.at(name);
            auto net = [&](const std::string& node) {
                auto port = ports.find(node);
                if (port != ports.end())
                    return port->second;
                if (node == "0" || node == "gnd")
                    return std::string("0");
                return path + "." + node;
            };

            for (const Element& element : cell.elements) {
                double value = 0.0;
                if (element.name[0] == 'c') {
                    try {
                        value = spice_number(element.target);
                    } catch (const std::exception&) {
                        continue;
                    }
                } else if (element.name[0] == 'x' && library.has(element.target)) {
                    const Subckt& child = library.subckts.at(element.target);
                    if (child.ports.size() != element.nodes.size())
                        throw std::runtime_error("instance " + path + "." + element.name +
                                                 " has " + std::to_string(element.nodes.size()) +
                                                 " nodes, " + child.name + " has " +
                                                 std::to_string(child.ports.size()) + " ports");
                    std::map<std::string, std::string> child_ports;
                    for (size_t i = 0; i < child.ports.size(); ++i)
                        child_ports[child.ports[i]] = net(element.nodes[i]);
                    walk(child.name, path + "." + element.name, child_ports, depth + 1);
                    continue;
                } else if (element.name[0] == 'x' && element.target == "cap_cmim") {
                    // MIM density of the kit, about 1.5 fF/um2; a threshold needs no more
                    auto w = element.params.find("w");
                    auto l = element.params.find("l");
                    if (w == element.params.end() || l == element.params.end())
                        continue;
                    try {
                        value = spice_number(w->second) * spice_number(l->second) * 1.5e-3;
                    } catch (const std::exception&) {
                        continue;
                    }
                } else {
                    continue;
                }
                if (element.nodes.size() < 2)
                    continue;
                for (size_t i = 0; i < 2; ++i)
                    farads[net(element.nodes[i])] += value;
            }
        };

    const std::string name = lower(subckt);
    if (!library.has(name))
        throw std::runtime_error("subcircuit " + subckt + " not found");
    walk(name, instance_path, port_nets, 0);

    farads.erase("0");
    return farads;
}

std::vector<Placed> find_instances(const Library& library, const std::string& subckt,
                                   const std::string& instance_path,
                                   const std::map<std::string, std::string>& port_nets,
                                   const std::vector<std::string>& prefixes)
{
    std::vector<Placed> found;
    std::function<void(const std::string&, const std::string&,
                       const std::map<std::string, std::string>&, int)>
        walk = [&](const std::string& name, const std::string& path,
                   const std::map<std::string, std::string>& ports, int depth) {
            if (depth > 50)
                throw std::runtime_error("subcircuit hierarchy too deep at " + name);
            auto net = [&](const std::string& node) {
                auto port = ports.find(node);
                if (port != ports.end())
                    return port->second;
                if (node == "0" || node == "gnd")
                    return std::string("0");
                return path + "." + node;
            };
            for (const Element& element : library.subckts.at(name).elements) {
                if (element.name[0] != 'x')
                    continue;
                std::vector<std::string> nets;
                for (const std::string& node : element.nodes)
                    nets.push_back(net(node));
                bool matched = false;
                for (const std::string& prefix : prefixes)
                    matched = matched || element.target.compare(0, prefix.size(), prefix) == 0;
                if (matched) {
                    found.push_back({path + "." + element.name, element.target, nets});
                    continue;
                }
                if (!library.has(element.target))
                    continue;
                const Subckt& child = library.subckts.at(element.target);
                if (child.ports.size() != nets.size())
                    throw std::runtime_error("instance " + path + "." + element.name +
                                             " does not match the ports of " + child.name);
                std::map<std::string, std::string> child_ports;
                for (size_t i = 0; i < nets.size(); ++i)
                    child_ports[child.ports[i]] = nets[i];
                walk(child.name, path + "." + element.name, child_ports, depth + 1);
            }
        };
    if (!library.has(subckt))
        throw std::runtime_error("subcircuit " + subckt + " not found");
    walk(lower(subckt), instance_path, port_nets, 0);
    return found;
}

namespace {

// A flattened net name such as xpll.xpump.cpb, lowered and split at its dots
std::vector<std::string> net_parts(const std::string& net)
{
    std::vector<std::string> parts;
    std::stringstream in(lower(net));
    std::string part;
    while (std::getline(in, part, '.'))
        parts.push_back(part);
    return parts;
}

}  // namespace

std::string missing_net(const Library& library, const std::string& subckt,
                        const std::string& net)
{
    const std::vector<std::string> parts = net_parts(net);
    if (parts.size() < 2)
        return net + " is not a net inside an instance";
    if (!library.has(subckt))
        return "no subcircuit " + subckt;

    std::string cell = lower(subckt);
    for (size_t i = 1; i + 1 < parts.size(); ++i) {
        const Element* child = nullptr;
        for (const Element& element : library.subckts.at(cell).elements)
            if (element.name == parts[i] && element.name[0] == 'x')
                child = &element;
        if (!child)
            return "no instance " + parts[i] + " in " + cell;
        if (!library.has(child->target))
            return parts[i] + " in " + cell + " is " + child->target + ", not a subcircuit";
        cell = child->target;
    }

    const Subckt& found = library.subckts.at(cell);
    const std::string& node = parts.back();
    for (const std::string& port : found.ports)
        if (port == node)
            return node + " is a port of " + cell + ", so the simulator names it after the net "
                          "it connects to";
    for (const Element& element : found.elements)
        for (const std::string& other : element.nodes)
            if (other == node)
                return "";
    return "no net " + node + " in " + cell;
}

std::string resolve_net(const Library& library, const std::string& subckt, const std::string& net)
{
    const std::vector<std::string> parts = net_parts(net);
    if (parts.size() < 2 || !library.has(subckt))
        return "";

    std::string cell = lower(subckt);
    std::string prefix = parts[0];
    for (size_t i = 1; i < parts.size(); ++i) {
        const Subckt& here = library.subckts.at(cell);
        if (i + 1 < parts.size()) {
            const Element* child = nullptr;
            for (const Element& element : here.elements)
                if (element.name == parts[i] && element.name[0] == 'x' && library.has(element.target))
                    child = &element;
            if (child) {
                cell = child->target;
                prefix += "." + parts[i];
                continue;
            }
        }
        std::string rest = parts[i];
        for (size_t k = i + 1; k < parts.size(); ++k)
            rest += "_" + parts[k];
        for (const std::string& port : here.ports)
            if (port == rest)
                return "";
        for (const Element& element : here.elements)
            for (const std::string& node : element.nodes)
                if (node == rest)
                    return prefix + "." + rest;
        return "";
    }
    return "";
}

std::string without_subckts(const std::string& text, const std::set<std::string>& names)
{
    std::istringstream in(text);
    std::ostringstream out;
    std::string line;
    bool skipping = false;
    while (std::getline(in, line)) {
        const std::vector<std::string> tokens = split(line);
        const std::string head = tokens.empty() ? "" : lower(tokens[0]);
        if (!skipping && head == ".subckt" && tokens.size() > 1 &&
            names.count(lower(tokens[1]))) {
            skipping = true;
            continue;
        }
        if (skipping) {
            if (head == ".ends")
                skipping = false;
            continue;
        }
        out << line << '\n';
    }
    return out.str();
}

std::string read_text(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw std::runtime_error("cannot read " + path);
    std::stringstream buffer;
    buffer << in.rdbuf();
    return buffer.str();
}

}  // namespace habsp
