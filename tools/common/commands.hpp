// ==============================================================================
// commands.hpp : COMMAND --option value parsing of the lane tools
// ==============================================================================
#pragma once

#include <map>
#include <set>
#include <string>
#include <vector>

#include "common/tool.hpp"

namespace tool {

struct CommandOptions {
    std::string command;
    std::map<std::string, std::string> single;
    std::map<std::string, std::vector<std::string>> lists;

    bool has(const std::string& option) const { return single.count(option) != 0; }

    const std::string& get(const std::string& option) const
    {
        const auto found = single.find(option);
        if (found == single.end())
            throw UsageError(command + " needs " + option);
        return found->second;
    }

    double real(const std::string& option) const { return parse_real(option, get(option)); }

    double positive(const std::string& option) const
    {
        const double value = real(option);
        if (!(value > 0.0))
            throw UsageError(option + " must be positive");
        return value;
    }

    const std::vector<std::string>& list(const std::string& option) const
    {
        const auto found = lists.find(option);
        if (found == lists.end())
            throw UsageError(command + " needs " + option);
        return found->second;
    }
};

// The first argument names the command, and every option takes one value.
// An option of `repeated` may be given more than once and is kept in order.
inline CommandOptions parse_command(int argc, char** argv,
                                    const std::map<std::string, std::set<std::string>>& allowed,
                                    const std::set<std::string>& repeated)
{
    if (argc < 2)
        throw UsageError("no command");
    CommandOptions options;
    options.command = argv[1];
    const auto known = allowed.find(options.command);
    if (known == allowed.end())
        throw UsageError("unknown command '" + options.command + "'");
    for (int k = 2; k < argc; k += 2) {
        const std::string option = argv[k];
        if (!known->second.count(option))
            throw UsageError(option + " does not apply to " + options.command);
        if (k + 1 >= argc)
            throw UsageError(option + " needs a value");
        const std::string value = argv[k + 1];
        if (repeated.count(option))
            options.lists[option].push_back(value);
        else if (!options.single.emplace(option, value).second)
            throw UsageError(option + " given twice");
    }
    return options;
}

}  // namespace tool
