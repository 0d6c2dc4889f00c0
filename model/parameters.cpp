#include "parameters.hpp"

#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace flebo::model {

namespace {

std::string trim(const std::string& text)
{
    std::size_t begin = 0;
    std::size_t end = text.size();
    while (begin < end && std::isspace(static_cast<unsigned char>(text[begin])))
        ++begin;
    while (end > begin && std::isspace(static_cast<unsigned char>(text[end - 1])))
        --end;
    return text.substr(begin, end - begin);
}

bool valid_name(const std::string& name)
{
    if (name.empty() || !std::isalpha(static_cast<unsigned char>(name[0])))
        return false;
    for (char c : name)
        if (!std::isalnum(static_cast<unsigned char>(c)) && c != '_' && c != '.')
            return false;
    return true;
}

}  // namespace

double parse_number(const std::string& text, const std::string& where)
{
    const std::string token = trim(text);
    if (token.empty())
        throw ModelError(where + ": no number");
    char* end = nullptr;
    const double value = std::strtod(token.c_str(), &end);
    if (end != token.c_str() + token.size() || !std::isfinite(value))
        throw ModelError(where + ": " + token + " is not a finite number");
    return value;
}

Parameters Parameters::from_file(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw ModelError("cannot open parameter file " + path);
    Parameters parameters;
    std::string line;
    int number = 0;
    while (std::getline(file, line)) {
        ++number;
        const std::string where = path + ", line " + std::to_string(number);
        const std::string text = trim(line.substr(0, line.find('#')));
        if (text.empty())
            continue;
        const std::size_t equals = text.find('=');
        if (equals == std::string::npos)
            throw ModelError(where + ": expected name = number, got " + text);
        const std::string name = trim(text.substr(0, equals));
        if (!valid_name(name))
            throw ModelError(where + ": " + (name.empty() ? "no name" : name + " is not a parameter name"));
        if (parameters.values_.count(name))
            throw ModelError(where + ": " + name + " is given twice");
        parameters.values_[name] = parse_number(text.substr(equals + 1), where);
    }
    if (parameters.values_.empty())
        throw ModelError("parameter file " + path + " holds no parameter");
    parameters.origin_ = path;
    return parameters;
}

void Parameters::set(const std::string& name, double value)
{
    if (!valid_name(name))
        throw ModelError(name + " is not a parameter name");
    values_[name] = value;
}

void Parameters::set_text(const std::string& assignment)
{
    const std::size_t equals = assignment.find('=');
    if (equals == std::string::npos)
        throw ModelError("expected name=number, got " + assignment);
    set(trim(assignment.substr(0, equals)), parse_number(assignment.substr(equals + 1), assignment));
}

bool Parameters::has(const std::string& name) const
{
    return values_.count(name) != 0;
}

double Parameters::get(const std::string& name) const
{
    const auto found = values_.find(name);
    if (found == values_.end())
        throw ModelError("parameter " + name + " is missing from " + origin_);
    read_[name] = true;
    return found->second;
}

double Parameters::get(const std::string& name, double fallback) const
{
    return has(name) ? get(name) : fallback;
}

int Parameters::get_int(const std::string& name) const
{
    const double value = get(name);
    if (value != std::floor(value) || std::fabs(value) > 1e9)
        throw ModelError("parameter " + name + " must be an integer, got " + std::to_string(value));
    return static_cast<int>(value);
}

int Parameters::get_int(const std::string& name, int fallback) const
{
    return has(name) ? get_int(name) : fallback;
}

std::vector<std::string> Parameters::names_with(const std::string& prefix) const
{
    std::vector<std::string> names;
    for (const auto& entry : values_)
        if (entry.first.compare(0, prefix.size(), prefix) == 0)
            names.push_back(entry.first);
    return names;
}

std::vector<std::string> Parameters::unread() const
{
    std::vector<std::string> names;
    for (const auto& entry : values_)
        if (!read_.count(entry.first))
            names.push_back(entry.first);
    return names;
}

}  // namespace flebo::model
