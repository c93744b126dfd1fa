// SPICE netlists: subcircuits, elements and flattening
#include "netlist.hpp"
#include "errors.hpp"
#include "wave.hpp"

#include <cctype>
#include <cmath>
#include <fstream>

namespace {

constexpr int deepest_include = 20;
constexpr int deepest_hierarchy = 50;

struct Line {
    std::string text;
    std::string where;
};

std::string lowercase(std::string text) {
    for (char& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

std::string trimmed(const std::string& text) {
    std::size_t first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos)
        return "";
    std::size_t last = text.find_last_not_of(" \t\r");
    return text.substr(first, last - first + 1);
}

// Drop a comment that starts with ';', or with '$' after a blank
std::string without_comment(const std::string& text) {
    for (std::size_t i = 0; i < text.size(); ++i) {
        if (text[i] == ';')
            return text.substr(0, i);
        if (text[i] == '$' && i > 0 && (text[i - 1] == ' ' || text[i - 1] == '\t'))
            return text.substr(0, i);
    }
    return text;
}

// Split at blanks, keeping {..} and '..' whole and joining name = value into one word
std::vector<std::string> words_of(const std::string& text, const std::string& where) {
    std::vector<std::string> raw;
    std::string word;
    int braces = 0;
    bool quoted = false;
    for (char c : text) {
        if (c == '\'')
            quoted = !quoted;
        else if (c == '{' && !quoted)
            ++braces;
        else if (c == '}' && !quoted)
            --braces;
        if ((c == ' ' || c == '\t' || c == ',') && braces == 0 && !quoted) {
            if (!word.empty())
                raw.push_back(word);
            word.clear();
            continue;
        }
        word += c;
    }
    if (braces != 0 || quoted)
        throw InputError(where + ": unbalanced braces or quotes");
    if (!word.empty())
        raw.push_back(word);

    std::vector<std::string> words;
    for (std::size_t i = 0; i < raw.size(); ++i) {
        const std::string& w = raw[i];
        if (w == "=" || (w.front() == '=' && !words.empty())) {
            if (words.empty())
                throw InputError(where + ": '=' without a name");
            std::string value = w == "=" ? (i + 1 < raw.size() ? raw[++i] : "") : w.substr(1);
            if (value.empty())
                throw InputError(where + ": '" + words.back() + "=' without a value");
            words.back() += "=" + value;
        } else if (w.back() == '=' && w.size() > 1) {
            if (i + 1 >= raw.size())
                throw InputError(where + ": '" + w + "' without a value");
            words.push_back(w + raw[++i]);
        } else {
            words.push_back(w);
        }
    }
    return words;
}

std::pair<std::string, std::string> assignment(const std::string& word) {
    std::size_t eq = word.find('=');
    return {word.substr(0, eq), word.substr(eq + 1)};
}

// Logical lines of one file: continuations joined, comments and blank lines dropped
std::vector<Line> logical_lines(const std::string& path, bool deck) {
    std::ifstream file(path);
    if (!file)
        throw InputError(path + ": cannot open");
    std::vector<Line> lines;
    std::string text;
    std::size_t number = 0;
    while (std::getline(file, text)) {
        ++number;
        if (deck && number == 1)
            continue;
        std::string line = trimmed(text);
        if (line.empty() || line[0] == '*')
            continue;
        std::string where = path + ":" + std::to_string(number);
        if (line[0] == '+') {
            if (lines.empty())
                throw InputError(where + ": continuation line with nothing to continue");
            lines.back().text += " " + trimmed(without_comment(line.substr(1)));
            continue;
        }
        line = trimmed(without_comment(line));
        if (!line.empty())
            lines.push_back({line, where});
    }
    if (file.bad())
        throw InputError(path + ": read error");
    return lines;
}

std::string directory_of(const std::string& path) {
    std::size_t slash = path.rfind('/');
    return slash == std::string::npos ? "." : path.substr(0, slash);
}

Element element_of(const Line& line) {
    std::vector<std::string> words = words_of(lowercase(line.text), line.where);
    Element element;
    element.name = words[0];
    element.text = line.text;
    element.where = line.where;
    std::vector<std::string> positional;
    for (std::size_t i = 1; i < words.size(); ++i) {
        if (words[i].find('=') != std::string::npos && words[i].front() != '{')
            element.parameters.push_back(assignment(words[i]));
        else
            positional.push_back(words[i]);
    }
    auto first = [&](std::size_t count) {
        if (positional.size() < count)
            throw InputError(line.where + ": " + element.name + " has fewer than " + std::to_string(count) + " nodes");
        return std::vector<std::string>(positional.begin(), positional.begin() + static_cast<long>(count));
    };
    switch (element.kind()) {
    case 'x':
    case 'n':
    case 'm':
        if (positional.size() < 2)
            throw InputError(line.where + ": " + element.name + " needs nodes and a " +
                             (element.kind() == 'x' ? "subcircuit" : "model"));
        element.reference = positional.back();
        element.nets.assign(positional.begin(), positional.end() - 1);
        break;
    case 'd':
        element.nets = first(3);
        element.reference = element.nets.back();
        element.nets.pop_back();
        break;
    case 'r':
    case 'c':
    case 'l':
    case 'v':
    case 'i':
    case 'b':
    case 'f':
    case 'h':
        element.nets = first(2);
        break;
    case 'e':
    case 'g':
        element.nets = first(4);
        break;
    case 'k':
        break;
    default:
        // Every word may be a node of a kind that is not handled
        element.nets = positional;
    }
    return element;
}

struct Reader {
    Netlist netlist;
    Subcircuit* open = nullptr;
    std::string open_name;

    void parameters(const std::vector<std::string>& words, std::size_t from, const std::string& where) {
        for (std::size_t i = from; i < words.size(); ++i) {
            if (words[i].find('=') == std::string::npos)
                throw InputError(where + ": expected name=value, not '" + words[i] + "'");
            auto [name, value] = assignment(words[i]);
            if (open)
                open->parameters.emplace_back(name, value);
            else
                netlist.parameters[name] = value;
        }
    }

    void read(const std::string& path, bool deck, int depth) {
        if (depth > deepest_include)
            throw InputError(path + ": includes nested deeper than " + std::to_string(deepest_include));
        std::vector<Line> lines = logical_lines(path, deck);
        bool control = false;
        for (const Line& line : lines) {
            std::string low = lowercase(line.text);
            if (control) {
                if (low.rfind(".endc", 0) == 0)
                    control = false;
                continue;
            }
            if (low[0] != '.') {
                if (!std::isalpha(static_cast<unsigned char>(low[0])))
                    throw InputError(line.where + ": cannot read '" + line.text + "'");
                Element element = element_of(line);
                if (open)
                    open->elements.push_back(element);
                else
                    netlist.top.push_back(element);
                continue;
            }
            std::string command = low.substr(0, low.find_first_of(" \t"));
            std::vector<std::string> words;
            if (command == ".subckt" || command == ".param" || command == ".include" || command == ".inc")
                words = words_of(low, line.where);
            if (command == ".control") {
                control = true;
            } else if (command == ".subckt") {
                if (open)
                    throw InputError(line.where + ": .subckt inside " + open_name + " is not handled");
                if (words.size() < 2)
                    throw InputError(line.where + ": .subckt without a name");
                Subcircuit subcircuit;
                subcircuit.name = words[1];
                subcircuit.where = line.where;
                std::size_t i = 2;
                for (; i < words.size() && words[i].find('=') == std::string::npos && words[i] != "params:"; ++i)
                    subcircuit.ports.push_back(words[i]);
                if (netlist.subcircuits.count(subcircuit.name))
                    throw InputError(line.where + ": subcircuit " + subcircuit.name + " defined twice");
                open_name = subcircuit.name;
                open = &netlist.subcircuits.emplace(subcircuit.name, subcircuit).first->second;
                if (i < words.size() && words[i] == "params:")
                    ++i;
                parameters(words, i, line.where);
            } else if (command == ".ends") {
                if (!open)
                    throw InputError(line.where + ": .ends without .subckt");
                open = nullptr;
            } else if (command == ".param") {
                parameters(words, 1, line.where);
            } else if (command == ".include" || command == ".inc") {
                if (words.size() != 2)
                    throw InputError(line.where + ": expected one file after " + command);
                // Take the file's name as written, since paths keep their case
                std::vector<std::string> written = words_of(line.text, line.where);
                std::string target = written[1];
                if (target.size() >= 2 && (target.front() == '"' || target.front() == '\''))
                    target = target.substr(1, target.size() - 2);
                if (target.front() != '/')
                    target = directory_of(path) + "/" + target;
                read(target, false, depth + 1);
            } else if (command == ".lib") {
                throw InputError(line.where + ": .lib is not handled");
            } else if (command == ".end") {
                break;
            }
        }
        if (control)
            throw InputError(path + ": .control without .endc");
        if (open && depth == 0)
            throw InputError(path + ": subcircuit " + open_name + " has no .ends");
    }
};

// Recursive descent over + - * / ^, parentheses, numbers and names
class Expression {
public:
    Expression(const std::string& text, const std::shared_ptr<const Scope>& scope, const std::string& where, int depth)
        : text(text), scope(scope), where(where), depth(depth) {}

    double value() {
        double result = sum();
        blanks();
        if (position != text.size())
            fail("unexpected '" + text.substr(position) + "'");
        return result;
    }

private:
    std::string text;
    std::shared_ptr<const Scope> scope;
    std::string where;
    int depth;
    std::size_t position = 0;

    [[noreturn]] void fail(const std::string& why) const {
        throw InputError(where + ": in '" + text + "': " + why);
    }

    void blanks() {
        while (position < text.size() && std::isspace(static_cast<unsigned char>(text[position])))
            ++position;
    }

    bool take(const std::string& token) {
        blanks();
        if (text.compare(position, token.size(), token) != 0)
            return false;
        position += token.size();
        return true;
    }

    double sum() {
        double result = product();
        while (true) {
            if (take("+"))
                result += product();
            else if (take("-"))
                result -= product();
            else
                return result;
        }
    }

    double product() {
        double result = power();
        while (true) {
            if (take("*"))
                result *= power();
            else if (take("/"))
                result /= power();
            else
                return result;
        }
    }

    double power() {
        double base = unary();
        if (take("**") || take("^"))
            return std::pow(base, power());
        return base;
    }

    double unary() {
        if (take("-"))
            return -unary();
        if (take("+"))
            return unary();
        return primary();
    }

    double primary() {
        blanks();
        if (take("(")) {
            double result = sum();
            if (!take(")"))
                fail("missing ')'");
            return result;
        }
        if (position >= text.size())
            fail("expression ends early");
        char c = text[position];
        if (std::isdigit(static_cast<unsigned char>(c)) || c == '.')
            return number();
        if (std::isalpha(static_cast<unsigned char>(c)) || c == '_') {
            std::size_t start = position;
            while (position < text.size() &&
                   (std::isalnum(static_cast<unsigned char>(text[position])) || text[position] == '_'))
                ++position;
            std::string name = text.substr(start, position - start);
            blanks();
            if (position < text.size() && text[position] == '(')
                fail("function " + name + " is not handled");
            return lookup(name);
        }
        fail("unexpected '" + std::string(1, c) + "'");
    }

    double number() {
        std::size_t start = position;
        while (position < text.size() && (std::isdigit(static_cast<unsigned char>(text[position])) || text[position] == '.'))
            ++position;
        if (position < text.size() && (text[position] == 'e') && position + 1 < text.size() &&
            (std::isdigit(static_cast<unsigned char>(text[position + 1])) ||
             ((text[position + 1] == '+' || text[position + 1] == '-') && position + 2 < text.size() &&
              std::isdigit(static_cast<unsigned char>(text[position + 2]))))) {
            position += 2;
            while (position < text.size() && std::isdigit(static_cast<unsigned char>(text[position])))
                ++position;
        }
        double mantissa = parse_number_text(text.substr(start, position - start));
        std::size_t letters = position;
        while (position < text.size() && std::isalpha(static_cast<unsigned char>(text[position])))
            ++position;
        std::string suffix = text.substr(letters, position - letters);
        return mantissa * scale_of(suffix);
    }

    double parse_number_text(const std::string& digits) const {
        try {
            std::size_t used = 0;
            double value = std::stod(digits, &used);
            if (used != digits.size())
                fail("bad number '" + digits + "'");
            return value;
        } catch (const std::logic_error&) {
            fail("bad number '" + digits + "'");
        }
    }

    // SPICE scale letters; other letters are units and scale by one
    static double scale_of(const std::string& suffix) {
        if (suffix.rfind("meg", 0) == 0)
            return 1e6;
        if (suffix.rfind("mil", 0) == 0)
            return 25.4e-6;
        if (suffix.empty())
            return 1.0;
        switch (suffix[0]) {
        case 't': return 1e12;
        case 'g': return 1e9;
        case 'k': return 1e3;
        case 'm': return 1e-3;
        case 'u': return 1e-6;
        case 'n': return 1e-9;
        case 'p': return 1e-12;
        case 'f': return 1e-15;
        case 'a': return 1e-18;
        default: return 1.0;
        }
    }

    double lookup(const std::string& name) const {
        if (depth > deepest_hierarchy)
            fail("parameter " + name + " refers to itself");
        for (std::shared_ptr<const Scope> level = scope; level; level = level->parent) {
            auto found = level->names.find(name);
            if (found == level->names.end())
                continue;
            const Scope::Binding& binding = found->second;
            std::shared_ptr<const Scope> within = binding.scope ? binding.scope : level;
            return Expression(strip(binding.expression), within, where, depth + 1).value();
        }
        fail("parameter " + name + " is not defined");
    }

public:
    static std::string strip(std::string expression) {
        expression = trimmed(expression);
        if (expression.size() >= 2 && ((expression.front() == '{' && expression.back() == '}') ||
                                       (expression.front() == '\'' && expression.back() == '\'')))
            expression = expression.substr(1, expression.size() - 2);
        return expression;
    }
};

}  // namespace

Netlist read_netlist(const std::string& path, bool deck) {
    Reader reader;
    reader.read(path, deck, 0);
    return reader.netlist;
}

double evaluate(const std::string& expression, const std::shared_ptr<const Scope>& scope, const std::string& where) {
    return Expression(Expression::strip(expression), scope, where, 0).value();
}

std::string Device::vector_name(const std::string& prefix) const {
    std::string name;
    for (const std::string& part : path)
        name += (name.empty() ? "" : ".") + part;
    if (path.size() > 1)
        name = std::string(1, element.kind()) + "." + name;
    return prefix + name;
}

bool internal_net(const std::string& net) {
    return net.find('.') != std::string::npos;
}

std::shared_ptr<const Scope> global_scope(const Netlist& netlist) {
    auto scope = std::make_shared<Scope>();
    for (const auto& [name, value] : netlist.parameters)
        scope->names[name] = {value, nullptr};
    return scope;
}

const Subcircuit& subcircuit_of(const Netlist& netlist, const std::string& name, const std::string& where) {
    auto found = netlist.subcircuits.find(name);
    if (found == netlist.subcircuits.end())
        throw InputError(where + ": no subcircuit " + name);
    return found->second;
}

void flatten(const Netlist& netlist, const Element& element, const std::vector<std::string>& nets,
             const std::vector<std::string>& path, const std::shared_ptr<const Scope>& scope,
             std::vector<Device>& devices, int depth) {
    std::vector<std::string> here = path;
    here.push_back(element.name);
    if (element.kind() != 'x') {
        devices.push_back(Device{element, here, nets, scope});
        return;
    }
    if (depth > deepest_hierarchy)
        throw InputError(element.where + ": subcircuits nested deeper than " + std::to_string(deepest_hierarchy));
    const Subcircuit& subcircuit = subcircuit_of(netlist, element.reference, element.where);
    if (subcircuit.ports.size() != nets.size())
        throw InputError(element.where + ": " + element.name + " gives " + std::to_string(nets.size()) +
                         " nodes to " + subcircuit.name + ", which has " + std::to_string(subcircuit.ports.size()));

    // Bind the instance's parameters in the caller's scope over the subcircuit's defaults
    auto inner = std::make_shared<Scope>();
    inner->parent = scope;
    while (inner->parent && inner->parent->parent)
        inner->parent = inner->parent->parent;
    for (const auto& [name, value] : subcircuit.parameters)
        inner->names[name] = {value, nullptr};
    for (const auto& [name, value] : element.parameters) {
        if (name == "m")
            throw InputError(element.where + ": m= on subcircuit instance " + element.name +
                             " is not counted, since ngspice can drop it");
        inner->names[name] = {value, scope};
    }

    // Ports take the caller's nets, ground stays global, other nets are the instance's own
    std::map<std::string, std::string> map;
    for (std::size_t i = 0; i < nets.size(); ++i)
        map[subcircuit.ports[i]] = nets[i];
    std::string prefix;
    for (const std::string& part : here)
        prefix += part + ".";
    for (const Element& child : subcircuit.elements) {
        std::vector<std::string> mapped;
        for (const std::string& net : child.nets) {
            auto found = map.find(net);
            mapped.push_back(found != map.end() ? found->second : net == "0" ? net : prefix + net);
        }
        flatten(netlist, child, mapped, here, inner, devices, depth + 1);
    }
}

double fins_of(const Device& device) {
    const Element& element = device.element;
    double fins = 0.0, fingers = 1.0, multiplier = 1.0;
    bool found = false;
    for (const auto& [name, value] : element.parameters) {
        if (name == "nfin") {
            fins = evaluate(value, device.scope, element.where);
            found = true;
        } else if (name == "nf") {
            fingers = evaluate(value, device.scope, element.where);
        } else if (name == "m") {
            multiplier = evaluate(value, device.scope, element.where);
        }
    }
    if (!found)
        throw InputError(element.where + ": transistor " + device.vector_name("") + " has no nfin");
    double total = fins * fingers * multiplier;
    if (!(total > 0.0) || std::fabs(total - std::round(total)) > 1e-9)
        throw InputError(element.where + ": transistor " + device.vector_name("") + " has " + format_number(total) +
                         " fins");
    return std::round(total);
}

char polarity_of(const Device& device) {
    const std::string& model = device.element.reference;
    if (model.empty() || (model[0] != 'n' && model[0] != 'p'))
        throw InputError(device.element.where + ": cannot tell n from p by the model name '" + model + "'");
    return model[0];
}
