// Lane model parameters

#include "params.h"

#include <cmath>
#include <fstream>
#include <sstream>

namespace bierate {

namespace {

std::string trim(const std::string& text) {
  const auto first = text.find_first_not_of(" \t\r");
  if (first == std::string::npos) return "";
  const auto last = text.find_last_not_of(" \t\r");
  return text.substr(first, last - first + 1);
}

}  // namespace

Parameters Parameters::read(const std::string& path) {
  std::ifstream file(path);
  if (!file) throw ParameterError(path + ": cannot open");
  std::stringstream buffer;
  buffer << file.rdbuf();
  return parse(buffer.str(), path);
}

Parameters Parameters::parse(const std::string& text, const std::string& source) {
  Parameters parameters;
  parameters.source_ = source;
  std::istringstream lines(text);
  std::string line;
  int number = 0;
  while (std::getline(lines, line)) {
    ++number;
    const auto hash = line.find('#');
    if (hash != std::string::npos) line.erase(hash);
    line = trim(line);
    if (line.empty()) continue;

    // Split key and values
    const auto equals = line.find('=');
    const std::string where = source + ":" + std::to_string(number);
    if (equals == std::string::npos) throw ParameterError(where + ": no '=' in \"" + line + "\"");
    const std::string key = trim(line.substr(0, equals));
    const std::string rest = trim(line.substr(equals + 1));
    if (key.empty() || rest.empty()) throw ParameterError(where + ": empty key or value");
    if (parameters.numbers_.count(key) || parameters.words_.count(key))
      throw ParameterError(where + ": " + key + " given twice");

    // Read numbers, or keep one word
    std::istringstream fields(rest);
    std::string field;
    std::vector<double> values;
    bool numeric = true;
    while (fields >> field) {
      std::size_t used = 0;
      double value = 0.0;
      try {
        value = std::stod(field, &used);
      } catch (const std::exception&) {
        used = 0;
      }
      if (used != field.size()) {
        numeric = false;
        break;
      }
      if (!std::isfinite(value)) throw ParameterError(where + ": " + key + " holds " + field);
      values.push_back(value);
    }
    if (numeric) {
      parameters.numbers_[key] = values;
    } else {
      if (rest.find_first_of(" \t") != std::string::npos)
        throw ParameterError(where + ": " + key + " mixes words and numbers");
      parameters.words_[key] = rest;
    }
  }
  return parameters;
}

bool Parameters::has(const std::string& key) const { return numbers_.count(key) || words_.count(key); }

double Parameters::scalar(const std::string& key) const {
  const auto& values = table(key, 1);
  if (values.size() != 1) throw ParameterError(source_ + ": " + key + " is a table, not one number");
  return values[0];
}

const std::vector<double>& Parameters::table(const std::string& key, std::size_t min_length) const {
  const auto found = numbers_.find(key);
  if (found == numbers_.end()) {
    if (words_.count(key)) throw ParameterError(source_ + ": " + key + " is not a number");
    throw ParameterError(source_ + ": missing " + key);
  }
  if (found->second.size() < min_length)
    throw ParameterError(source_ + ": " + key + " has " + std::to_string(found->second.size()) +
                         " values, needs at least " + std::to_string(min_length));
  return found->second;
}

std::string Parameters::text(const std::string& key) const {
  const auto found = words_.find(key);
  if (found == words_.end()) throw ParameterError(source_ + ": missing " + key);
  return found->second;
}

void Parameters::set(const std::string& key, const std::vector<double>& values) { numbers_[key] = values; }

}  // namespace bierate
