// Lane model parameters
#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace bierate {

class ParameterError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

// Figures from the block simulations of one corner, one "key = value [value ...]" a line
class Parameters {
 public:
  static Parameters read(const std::string& path);
  static Parameters parse(const std::string& text, const std::string& source);

  bool has(const std::string& key) const;
  double scalar(const std::string& key) const;
  const std::vector<double>& table(const std::string& key, std::size_t min_length = 2) const;
  std::string text(const std::string& key) const;

  void set(const std::string& key, const std::vector<double>& values);

 private:
  std::string source_;
  std::map<std::string, std::vector<double>> numbers_;
  std::map<std::string, std::string> words_;
};

}  // namespace bierate
