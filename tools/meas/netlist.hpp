// SPICE netlists: subcircuits, elements and flattening
#pragma once
#include <map>
#include <memory>
#include <string>
#include <vector>

// One element line, names lowercased as ngspice reads them
struct Element {
    std::string name;
    std::vector<std::string> nets;
    std::string reference;
    std::vector<std::pair<std::string, std::string>> parameters;
    std::string text;
    std::string where;

    char kind() const { return name[0]; }
};

struct Subcircuit {
    std::string name;
    std::vector<std::string> ports;
    std::vector<std::pair<std::string, std::string>> parameters;
    std::vector<Element> elements;
    std::string where;
};

struct Netlist {
    std::map<std::string, Subcircuit> subcircuits;
    std::vector<Element> top;
    std::map<std::string, std::string> parameters;
};

// Read a deck (its first line is the title) or a file that decks include, following .include
Netlist read_netlist(const std::string& path, bool deck);

// Parameters visible at one level of the hierarchy
struct Scope {
    struct Binding {
        std::string expression;
        std::shared_ptr<const Scope> scope;
    };
    std::map<std::string, Binding> names;
    std::shared_ptr<const Scope> parent;
};

double evaluate(const std::string& expression, const std::shared_ptr<const Scope>& scope, const std::string& where);

// A device after flattening: nets of the root level, or path.net inside an instance
struct Device {
    Element element;
    std::vector<std::string> path;
    std::vector<std::string> nets;
    std::shared_ptr<const Scope> scope;

    bool transistor() const { return element.kind() == 'n' || element.kind() == 'm'; }
    std::string vector_name(const std::string& prefix) const;
};

bool internal_net(const std::string& net);

// Flatten one element of a level, whose nets are given at the root
void flatten(const Netlist& netlist, const Element& element, const std::vector<std::string>& nets,
             const std::vector<std::string>& path, const std::shared_ptr<const Scope>& scope,
             std::vector<Device>& devices, int depth = 0);

std::shared_ptr<const Scope> global_scope(const Netlist& netlist);
const Subcircuit& subcircuit_of(const Netlist& netlist, const std::string& name, const std::string& where);

// Fins of a transistor (nfin times m) and its polarity, n or p from its model's name
double fins_of(const Device& device);
char polarity_of(const Device& device);
