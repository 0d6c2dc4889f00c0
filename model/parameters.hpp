#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace flebo::model {

class ModelError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// Named numbers from a file of "name = number" lines and from name=number overrides.
// Every name that a run reads must be present; a name that nothing reads is an error too,
// so a misspelt override cannot pass unnoticed.
class Parameters {
public:
    static Parameters from_file(const std::string& path);

    void set(const std::string& name, double value);
    void set_text(const std::string& assignment);  // "name=number"

    bool has(const std::string& name) const;
    double get(const std::string& name) const;
    double get(const std::string& name, double fallback) const;
    int get_int(const std::string& name) const;
    int get_int(const std::string& name, int fallback) const;

    // Names that start with prefix, for tables such as dco.f.BAND.FINE
    std::vector<std::string> names_with(const std::string& prefix) const;

    std::vector<std::string> unread() const;

private:
    std::map<std::string, double> values_;
    mutable std::map<std::string, bool> read_;
    std::string origin_ = "command line";
};

double parse_number(const std::string& text, const std::string& where);

}  // namespace flebo::model
