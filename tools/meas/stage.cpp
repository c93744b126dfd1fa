// Stage of a ring node, and the fins on a node, read from the netlist
#include "commands.hpp"
#include "errors.hpp"
#include "netlist.hpp"
#include "options.hpp"
#include "wave.hpp"

#include <algorithm>
#include <cctype>
#include <fstream>
#include <set>

namespace {

enum class Role { none, load, driver, coupled };

struct Part {
    const Element* element;
    std::vector<Device> devices;
    Role role = Role::none;
    std::string input;
};

std::string lowercase(std::string text) {
    for (char& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

bool noisy(const Device& device) {
    return std::string("nmrd").find(device.element.kind()) != std::string::npos;
}

bool noiseless(const Device& device) {
    return std::string("clkvibefgh").find(device.element.kind()) != std::string::npos;
}

bool source(const Device& device) {
    return std::string("vibefgh").find(device.element.kind()) != std::string::npos;
}

// Drain or source of a transistor; its other terminals are the gate and the body
bool channel_terminal(const Device& device, std::size_t terminal) {
    return device.transistor() && (terminal == 0 || terminal == 2);
}

std::string device_kind_group(const Device& device) {
    switch (device.element.kind()) {
    case 'r': return "resistors";
    case 'd': return "diodes";
    default: return std::string(1, polarity_of(device));
    }
}

std::shared_ptr<const Scope> cell_scope(const Netlist& netlist, const Subcircuit& cell) {
    auto scope = std::make_shared<Scope>();
    scope->parent = global_scope(netlist);
    for (const auto& [name, value] : cell.parameters)
        scope->names[name] = {value, nullptr};
    return scope;
}

std::string listed(const std::set<std::string>& names) {
    std::string text;
    for (const std::string& name : names)
        text += (text.empty() ? "" : ", ") + name;
    return text.empty() ? "none" : text;
}

std::ofstream open_output(const std::string& path) {
    std::ofstream file(path);
    if (!file)
        throw InputError(path + ": cannot write");
    return file;
}

}  // namespace

void run_stage(const Options& options, std::ostream& out) {
    std::string netlist_path = options.text("--netlist");
    std::string cell_name = lowercase(options.text("--cell"));
    std::string node = lowercase(options.text("--node"));
    std::string instance = lowercase(options.text("--instance"));
    if (instance.empty() || instance[0] != 'x')
        throw UsageError("--instance must name a subcircuit instance, starting with x");
    std::vector<std::pair<std::string, std::string>> inputs;
    for (const std::string& item : split_list(lowercase(options.text("--inputs")), ',')) {
        std::size_t eq = item.find('=');
        if (eq == std::string::npos || eq == 0 || eq + 1 == item.size())
            throw UsageError("--inputs takes NAME=NET,..., not '" + item + "'");
        std::string name = item.substr(0, eq), net = item.substr(eq + 1);
        for (const auto& [other, other_net] : inputs)
            if (other == name || other_net == net)
                throw UsageError("--inputs names " + name + " or " + net + " twice");
        if (net == node)
            throw UsageError("--inputs holds the node " + node);
        inputs.emplace_back(name, net);
    }
    std::vector<std::string> supplies = split_list(lowercase(options.text("--supplies")), ',');
    for (const std::string& supply : supplies)
        if (supply.empty() || supply == node)
            throw UsageError("--supplies must name nets other than the node");
    auto is_supply = [&](const std::string& net) {
        return std::find(supplies.begin(), supplies.end(), net) != supplies.end();
    };
    auto input_of = [&](const std::string& net) -> std::string {
        for (const auto& [name, input_net] : inputs)
            if (input_net == net)
                return name;
        return "";
    };

    Netlist netlist = read_netlist(netlist_path, false);
    const Subcircuit& cell = subcircuit_of(netlist, cell_name, netlist_path);
    std::string stage_name = cell_name + "_" + node + "_stage";
    if (netlist.subcircuits.count(stage_name))
        throw InputError(netlist_path + ": already holds a subcircuit " + stage_name);
    std::shared_ptr<const Scope> scope = cell_scope(netlist, cell);

    // Sort the cell's elements by how they reach the node
    std::vector<Part> parts;
    std::size_t loads = 0;
    for (const Element& element : cell.elements) {
        Part part{&element, {}, Role::none, ""};
        flatten(netlist, element, element.nets, {instance}, scope, part.devices);
        bool drives = false, couples = false, touches = false;
        for (const Device& device : part.devices) {
            for (std::size_t t = 0; t < device.nets.size(); ++t) {
                if (device.nets[t] != node)
                    continue;
                touches = true;
                if (device.transistor()) {
                    drives = drives || channel_terminal(device, t);
                } else if (source(device)) {
                    throw InputError(element.where + ": " + device.vector_name("") + " is a source on " + node +
                                     ", which the noise run holds");
                } else if (noisy(device) || noiseless(device)) {
                    couples = true;
                } else {
                    throw InputError(element.where + ": " + device.vector_name("") + " reaches " + node +
                                     " and is of a kind that is not handled");
                }
            }
        }
        // An element that reaches the node through gates alone is a load, whose noise stays on its own output
        part.role = drives ? Role::driver : couples ? Role::coupled : touches ? Role::load : Role::none;
        if (part.role == Role::load)
            ++loads;
        else if (part.role != Role::none)
            parts.push_back(std::move(part));
    }
    if (parts.empty())
        throw InputError(netlist_path + ": nothing in " + cell_name + " drives or couples to " + node);

    // Give each driver its input, the one net outside it that its gates see
    for (Part& part : parts) {
        if (part.role != Role::driver)
            continue;
        std::set<std::string> gates;
        for (const Device& device : part.devices)
            if (device.transistor() && device.nets.size() > 1 && !internal_net(device.nets[1]) &&
                device.nets[1] != node && !is_supply(device.nets[1]))
                gates.insert(device.nets[1]);
        if (gates.size() != 1 || input_of(*gates.begin()).empty())
            throw InputError(part.element->where + ": " + part.element->name + " drives " + node +
                             " from gates on " + listed(gates) + ", not from one of --inputs");
        part.input = input_of(*gates.begin());
    }
    for (const auto& [name, net] : inputs)
        if (std::none_of(parts.begin(), parts.end(), [&](const Part& p) { return p.input == name; }))
            throw InputError(netlist_path + ": no unit of " + cell_name + " drives " + node + " from " + net + " (" +
                             name + ")");

    // Nets of the stage other than the node, the inputs and the supplies are lines that the run holds
    std::vector<std::string> controls;
    std::map<std::string, std::set<std::string>> control_ports;
    for (const Part& part : parts) {
        const Element& element = *part.element;
        for (std::size_t i = 0; i < element.nets.size(); ++i) {
            const std::string& net = element.nets[i];
            if (net == node || !input_of(net).empty() || is_supply(net))
                continue;
            if (std::find(controls.begin(), controls.end(), net) == controls.end())
                controls.push_back(net);
            std::string port = element.kind() == 'x' ? subcircuit_of(netlist, element.reference, element.where).ports[i]
                                                     : net;
            control_ports[net].insert(port);
        }
    }
    auto is_control = [&](const std::string& net) {
        return std::find(controls.begin(), controls.end(), net) != controls.end();
    };
    for (const Part& part : parts)
        for (const Device& device : part.devices)
            for (std::size_t t = 0; t < device.nets.size(); ++t)
                if (is_control(device.nets[t]) && (channel_terminal(device, t) ||
                                                   (!device.transistor() && device.element.kind() != 'c')))
                    throw InputError(device.element.where + ": " + device.vector_name("") + " carries " +
                                     device.nets[t] + ", which is neither " + node +
                                     ", an input, a supply nor a gate line");
    for (const std::string& net : controls)
        if (control_ports[net].size() != 1)
            throw InputError(netlist_path + ": line " + net + " reaches ports " + listed(control_ports[net]) +
                             " of the stage");

    // Put every noise source of the stage in one group
    std::vector<std::pair<std::string, std::string>> members;
    for (const Part& part : parts) {
        for (const Device& device : part.devices) {
            if (noiseless(device))
                continue;
            if (!noisy(device))
                throw InputError(device.element.where + ": " + device.vector_name("") +
                                 " is in the stage and of a kind that is not handled");
            std::string group;
            if (part.role == Role::driver) {
                group = part.input + "_" + device_kind_group(device);
            } else if (device.transistor() && is_control(device.nets[1])) {
                group = "switches";
            } else if (device.transistor() && !input_of(device.nets[1]).empty()) {
                throw InputError(device.element.where + ": " + device.vector_name("") + " couples to " + node +
                                 " and has its gate on the input " + device.nets[1]);
            } else {
                group = "bias";
            }
            members.emplace_back(device.vector_name("onoise_"), group);
        }
    }

    // Write the stage, its ports and its groups
    std::vector<std::string> ports{node};
    for (const auto& [name, net] : inputs)
        ports.push_back(net);
    ports.insert(ports.end(), controls.begin(), controls.end());
    std::vector<std::string> used_supplies;
    for (const std::string& supply : supplies)
        for (const Part& part : parts)
            if (std::find(part.element->nets.begin(), part.element->nets.end(), supply) != part.element->nets.end() &&
                std::find(used_supplies.begin(), used_supplies.end(), supply) == used_supplies.end())
                used_supplies.push_back(supply);
    ports.insert(ports.end(), used_supplies.begin(), used_supplies.end());
    {
        std::ofstream file = open_output(options.text("--out"));
        file << "* Stage of node " << node << " in " << cell_name << ", read from " << netlist_path << "\n";
        file << ".subckt " << stage_name;
        for (const std::string& port : ports)
            file << ' ' << port;
        file << '\n';
        for (const Part& part : parts)
            file << part.element->text << '\n';
        file << ".ends " << stage_name << '\n';
        if (!file)
            throw InputError(options.text("--out") + ": write error");
    }
    {
        std::ofstream file = open_output(options.text("--ports"));
        file << "# net role detail, in the order of " << stage_name << "'s ports\n";
        file << node << " node\n";
        for (const auto& [name, net] : inputs)
            file << net << " input " << name << '\n';
        for (const std::string& net : controls)
            file << net << " control " << *control_ports[net].begin() << '\n';
        for (const std::string& supply : used_supplies)
            file << supply << " supply\n";
        if (!file)
            throw InputError(options.text("--ports") + ": write error");
    }
    std::vector<std::string> groups;
    {
        std::ofstream file = open_output(options.text("--groups"));
        file << "# noise vector and its group\n";
        for (const auto& [vector, group] : members) {
            file << vector << ' ' << group << '\n';
            if (std::find(groups.begin(), groups.end(), group) == groups.end())
                groups.push_back(group);
        }
        if (!file)
            throw InputError(options.text("--groups") + ": write error");
    }

    for (const auto& [name, net] : inputs)
        figure(out, name + "_units",
               static_cast<double>(std::count_if(parts.begin(), parts.end(), [&](const Part& p) { return p.input == name; })));
    figure(out, "coupled_elements",
           static_cast<double>(std::count_if(parts.begin(), parts.end(), [](const Part& p) { return p.role == Role::coupled; })));
    figure(out, "load_elements", static_cast<double>(loads));
    for (const std::string& group : groups)
        figure(out, group + "_devices",
               static_cast<double>(std::count_if(members.begin(), members.end(), [&](const auto& m) { return m.second == group; })));
    figure(out, "stage_devices", static_cast<double>(members.size()));
}

void run_fins(const Options& options, std::ostream& out) {
    if (options.has("--netlist") == options.has("--deck"))
        throw UsageError("give one of --netlist and --deck");
    bool deck = options.has("--deck");
    std::string path = options.text(deck ? "--deck" : "--netlist");
    std::string node = lowercase(options.text("--node"));
    Netlist netlist = read_netlist(path, deck);

    // Flatten a cell, or the file's top level
    const std::vector<Element>* elements = &netlist.top;
    std::shared_ptr<const Scope> scope = global_scope(netlist);
    if (options.has("--cell")) {
        const Subcircuit& cell = subcircuit_of(netlist, lowercase(options.text("--cell")), path);
        elements = &cell.elements;
        scope = cell_scope(netlist, cell);
    }
    std::vector<Device> devices;
    for (const Element& element : *elements)
        flatten(netlist, element, element.nets, {}, scope, devices);

    // Count the fins whose drain or source is on the node
    double fins_n = 0.0, fins_p = 0.0, transistors = 0.0;
    for (const Device& device : devices) {
        if (!device.transistor())
            continue;
        bool on_node = false;
        for (std::size_t t = 0; t < device.nets.size(); ++t)
            on_node = on_node || (channel_terminal(device, t) && device.nets[t] == node);
        if (!on_node)
            continue;
        double fins = fins_of(device);
        (polarity_of(device) == 'n' ? fins_n : fins_p) += fins;
        transistors += 1.0;
    }
    if (transistors == 0.0)
        throw InputError(path + ": no transistor has its drain or source on " + node);
    figure(out, "fins_n", fins_n);
    figure(out, "fins_p", fins_p);
    figure(out, "transistors", transistors);
}
